import math
from pathlib import Path

import numpy as np
import pytest

from spectrum import RecordError, analyse, main, read_codes, sine_fit

CASES = Path(__file__).parent / "cases"
POINTS = 64


def tone(bin_, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * bin_ * np.arange(POINTS) / POINTS + phase)


def test_two_tones_give_their_power_ratio():
    record = 127.5 + tone(19, 100) + tone(5, 1)
    figures = analyse(record, 19)
    assert figures["sndr_db"] == pytest.approx(40.0, abs=1e-6)
    assert figures["sfdr_db"] == pytest.approx(40.0, abs=1e-6)


def test_amplitude_ratio_of_two_is_six_db():
    loud = analyse(127.5 + tone(19, 100) + tone(3, 2), 19)
    quiet = analyse(127.5 + tone(19, 100) + tone(3, 1), 19)
    assert quiet["sndr_db"] - loud["sndr_db"] == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_dc_and_offset_do_not_count():
    figures = analyse(200 + tone(19, 50) + tone(9, 0.5), 19)
    assert figures["sndr_db"] == pytest.approx(40.0, abs=1e-6)


def test_nyquist_bin_is_counted_once():
    nyquist = 0.5 * np.cos(np.pi * np.arange(POINTS))  # power 0.25, against a sine's 0.5 * 50**2
    figures = analyse(127.5 + tone(19, 50) + nyquist, 19)
    assert figures["sndr_db"] == pytest.approx(10 * math.log10(0.5 * 50**2 / 0.25), abs=1e-6)


@pytest.mark.parametrize("big, small", [(3, 7), (7, 3)])
def test_sfdr_takes_the_larger_spur_in_either_order(big, small):
    figures = analyse(127.5 + tone(19, 100) + tone(big, 2) + tone(small, 1), 19)
    assert figures["sfdr_db"] == pytest.approx(20 * math.log10(100 / 2), abs=1e-6)
    assert figures["sndr_db"] == pytest.approx(10 * math.log10(100**2 / (2**2 + 1**2)), abs=1e-6)


def test_enob_of_an_ideal_eight_bit_quantiser():
    values = [analyse(np.floor(128 + 127.9 * np.sin(2 * np.pi * 19 * np.arange(4096) / 4096 + phase)), 19)
              for phase in (0.1, 0.7, 1.3)]
    for figures in values:
        assert figures["sndr_db"] == pytest.approx(49.9, abs=0.3)
        assert figures["enob_bits"] == pytest.approx(8.0, abs=0.06)


def test_ideal_quantiser_on_sixty_four_points_stays_near_eight_bits():
    amplitude = 127.5 * 10 ** (-1 / 20)
    found = [analyse(np.floor(128 + amplitude * np.sin(2 * np.pi * 19 * np.arange(POINTS) / POINTS + phase)), 19)["sndr_db"]
             for phase in np.linspace(0, 1, 9)]
    assert 46.0 < min(found) and max(found) < 53.0


def test_signal_bin_must_lie_inside_the_record():
    with pytest.raises(RecordError, match="signal bin"):
        analyse(127.5 + tone(19, 100), 40)


def test_codes_outside_the_range_are_refused():
    with pytest.raises(RecordError, match="outside 0 to 255"):
        analyse(300 + tone(19, 100), 19)


def test_too_short_a_record_is_refused():
    with pytest.raises(RecordError, match="at least 8"):
        analyse([1, 2, 3], 1)


@pytest.mark.parametrize("name, words", [
    ("codes_garbled.txt", "not a code"),
    ("codes_empty.txt", "holds no codes"),
    ("codes_comments_only.txt", "holds no codes"),
    ("codes_fraction.txt", "not a whole code"),
    ("no_such_file.txt", "no such file"),
])
def test_bad_code_files_fail_clearly(name, words):
    with pytest.raises(RecordError, match=words):
        read_codes(CASES / name)


def test_command_fails_on_a_garbled_file(capsys):
    assert main([str(CASES / "codes_garbled.txt"), "--bin", "19"]) == 1
    assert "not a code" in capsys.readouterr().err


def test_command_prints_figures_with_units(tmp_path, capsys):
    path = tmp_path / "codes.txt"
    path.write_text("".join(f"{int(code)}\n" for code in np.round(127.5 + tone(19, 100))))
    assert main([str(path), "--bin", "19"]) == 0
    printed = capsys.readouterr().out
    assert "sndr_db = " in printed and "sfdr_db = " in printed and "enob_bits = " in printed


def test_command_refuses_fewer_codes_than_asked(tmp_path, capsys):
    path = tmp_path / "codes.txt"
    path.write_text("1\n2\n3\n")
    assert main([str(path), "--bin", "1", "--points", "64"]) == 1
    assert "fewer than" in capsys.readouterr().err


@pytest.mark.parametrize("phase", [-2.5, -0.3, 0.0, 0.4, 3.0])
def test_sine_fit_returns_amplitude_phase_and_mean(phase):
    amplitude, fitted, mean = sine_fit(127.5 + tone(19, 100, phase), 19)
    assert amplitude == pytest.approx(100, abs=1e-9)
    assert fitted == pytest.approx(phase, abs=1e-9)
    assert mean == pytest.approx(127.5, abs=1e-9)


def test_sine_fit_tells_a_half_amplitude_and_a_sign():
    half, _, _ = sine_fit(127.5 + tone(19, 50), 19)
    _, inverted, _ = sine_fit(127.5 - tone(19, 100), 19)
    assert half == pytest.approx(50, abs=1e-9)
    assert abs(inverted) == pytest.approx(math.pi, abs=1e-9)


def test_sine_fit_ignores_other_tones_on_their_bins():
    amplitude, phase, mean = sine_fit(130 + tone(19, 100, 0.7) + tone(3, 10) + tone(25, 5), 19)
    assert (amplitude, phase, mean) == pytest.approx((100, 0.7, 130), abs=1e-9)


def test_sine_fit_refuses_a_bin_outside_the_record():
    with pytest.raises(RecordError):
        sine_fit(127.5 + tone(19, 100), 40)
