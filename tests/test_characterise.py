import math

import numpy as np
import pytest

from characterise import (CharacterisationError, aitken, fit_stage, invert_stage, noise_rms, read_table,
                          threshold_from_search)

GAIN = 1.9912
CUBIC = -0.0135
DAC_GAIN = 0.9968
OFFSET = 2.4e-3
MID_OFFSET = -3.1e-3
VREF = 0.8


def synthetic_stage():
    x = np.array([-0.79, -0.65, -0.4, -0.21, -0.19, -0.1, 0.0, 0.1, 0.19, 0.21, 0.4, 0.65, 0.79])
    decision = np.where(x > 0.2, 1, np.where(x < -0.2, -1, 0))
    residue = GAIN * x + CUBIC * x ** 3 - DAC_GAIN * decision * VREF + OFFSET + MID_OFFSET * (decision == 0)
    return x, residue, decision


def test_fit_recovers_a_known_stage():
    gain, cubic, dac_gain, offset, mid_offset, misfit = fit_stage(*synthetic_stage(), VREF)
    assert gain == pytest.approx(GAIN, abs=1e-9)
    assert cubic == pytest.approx(CUBIC, abs=1e-9)
    assert dac_gain == pytest.approx(DAC_GAIN, abs=1e-9)
    assert offset == pytest.approx(OFFSET, abs=1e-12)
    assert mid_offset == pytest.approx(MID_OFFSET, abs=1e-12)
    assert misfit < 1e-12


def test_fit_puts_a_middle_branch_shift_in_the_mid_offset_alone():
    x, residue, decision = synthetic_stage()
    _, _, dac_gain, offset, mid_offset, _ = fit_stage(x, residue + 0.002 * (decision == 0), decision, VREF)
    assert mid_offset == pytest.approx(MID_OFFSET + 0.002, abs=1e-12)
    assert offset == pytest.approx(OFFSET, abs=1e-12)
    assert dac_gain == pytest.approx(DAC_GAIN, abs=1e-9)


def test_fit_tells_dac_gain_from_gain():
    x, residue, decision = synthetic_stage()
    _, _, dac_gain, _, _, _ = fit_stage(x, residue + 0.01 * decision * VREF, decision, VREF)
    assert dac_gain == pytest.approx(DAC_GAIN - 0.01, abs=1e-9)


def test_swapped_decision_sign_turns_the_dac_gain_over():
    x, residue, decision = synthetic_stage()
    _, _, dac_gain, _, _, _ = fit_stage(x, residue, -decision, VREF)
    assert dac_gain == pytest.approx(-DAC_GAIN, abs=1e-9)


def test_fit_without_decisions_is_ill_conditioned():
    x, residue, _ = synthetic_stage()
    with pytest.raises(CharacterisationError):
        fit_stage(x, residue, np.zeros_like(x), VREF)


def test_fit_on_too_few_points_fails():
    x, residue, decision = synthetic_stage()
    with pytest.raises(CharacterisationError):
        fit_stage(x[:4], residue[:4], decision[:4], VREF)


def test_inversion_returns_the_input():
    x, residue, decision = synthetic_stage()
    for value, r, d in zip(x, residue, decision):
        level_offset = OFFSET + MID_OFFSET * (d == 0)
        assert invert_stage(r, d, VREF, GAIN, CUBIC, DAC_GAIN, level_offset) == pytest.approx(value, abs=1e-12)


def test_aitken_extrapolates_a_geometric_settling():
    final, tau = 0.78, 5e-9
    readings = [final * (1 - 0.01 * math.exp(-t / tau)) for t in (27e-9, 29e-9, 31e-9)]
    assert aitken(readings, 1e-7) == pytest.approx(final, abs=1e-12)


def test_aitken_keeps_the_last_reading_below_resolution_or_without_decay():
    assert aitken([0.5, 0.5000001, 0.5000002], 1e-6) == 0.5000002
    assert aitken([0.5, 0.501, 0.503], 1e-6) == 0.503
    assert aitken([0.5, 0.501, 0.5005], 1e-6) == 0.5005


def test_threshold_is_the_middle_of_the_bracket_in_either_order():
    assert threshold_from_search([0.2, 0.24, 0.22], [0, 1, 1], 0.02) == pytest.approx(0.21)
    assert threshold_from_search([0.22, 0.24, 0.2], [1, 1, 0], 0.02) == pytest.approx(0.21)
    assert threshold_from_search([-0.2, -0.24, -0.22], [1, 0, 0], 0.02) == pytest.approx(-0.21)


def test_threshold_outside_the_search_fails():
    with pytest.raises(CharacterisationError):
        threshold_from_search([0.2, 0.24, 0.26], [0, 0, 0], 0.02)
    with pytest.raises(CharacterisationError):
        threshold_from_search([0.2, 0.16, 0.14], [1, 1, 1], 0.02)


def test_contradicting_decisions_fail():
    with pytest.raises(CharacterisationError):
        threshold_from_search([0.2, 0.3, 0.1], [1, 0, 1], 0.02)


def write(path, text):
    path.write_text(text)
    return path


def test_table_is_read_by_column_name(tmp_path):
    path = write(tmp_path / "t.txt", "time v(a) res1\n0 1 2\n1e-9 3 4\n2e-9 5 6\n")
    table = read_table(path, ["time", "res1"])
    assert list(table["res1"]) == [2, 4, 6]


@pytest.mark.parametrize("text", [
    "",
    "time v(a)\n",
    "time v(a)\n0 1\n1e-9 2 3\n2e-9 3\n",
    "time v(a)\n0 1\n1e-9 abc\n2e-9 3\n",
    "time v(a)\n0 1\n1e-9 nan\n2e-9 3\n",
    "time v(a)\n0 1\n2e-9 2\n1e-9 3\n",
])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(CharacterisationError):
        read_table(write(tmp_path / "t.txt", text), ["time", "v(a)"])


def test_missing_table_or_column_fails(tmp_path):
    with pytest.raises(CharacterisationError):
        read_table(tmp_path / "none.txt", ["time"])
    path = write(tmp_path / "t.txt", "time v(a)\n0 1\n1e-9 2\n2e-9 3\n")
    with pytest.raises(CharacterisationError):
        read_table(path, ["time", "res1"])


def test_noise_of_a_white_band(tmp_path):
    frequency = np.logspace(5, 10, 101)
    lines = ["frequency onoise_spectrum"] + [f"{f:.9e} {20e-9:.6e}" for f in frequency]
    path = write(tmp_path / "n.txt", "\n".join(lines) + "\n")
    assert noise_rms(path) == pytest.approx(20e-9 * math.sqrt(1e10 - 1e5), rel=1e-9)
