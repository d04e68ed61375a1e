import numpy as np
import pytest

from code_density import dnl_inl, main
from spectrum import RecordError

POINTS = 2**17


def sine_codes(edges, amplitude=1.02):
    """Codes of an over-driven sine quantised at the given 255 transition levels (full scale is +-1)."""
    phase = 2 * np.pi * 1021 * np.arange(POINTS) / POINTS
    return np.searchsorted(edges, amplitude * np.sin(phase))


IDEAL = np.linspace(-1, 1, 257)[1:-1]


def test_ideal_quantiser_has_flat_dnl_and_inl():
    dnl, inl = dnl_inl(sine_codes(IDEAL))
    assert np.abs(dnl).max() < 0.1
    assert np.abs(inl).max() < 0.1


@pytest.mark.parametrize("code", [40, 128, 200])
def test_a_code_twice_as_wide_reads_plus_one(code):
    edges = IDEAL.copy()
    step = edges[1] - edges[0]
    edges[code - 1] -= step / 2
    edges[code] += step / 2
    dnl, _ = dnl_inl(sine_codes(edges))
    assert dnl[code - 1] == pytest.approx(1.0, abs=0.12)
    assert dnl[code - 2] == pytest.approx(-0.5, abs=0.12)
    assert dnl[code] == pytest.approx(-0.5, abs=0.12)


def test_a_missing_code_reads_minus_one():
    edges = IDEAL.copy()
    edges[100] = edges[99]
    dnl, _ = dnl_inl(sine_codes(edges))
    assert dnl[99] == pytest.approx(-1.0, abs=0.01)


def test_bowed_transfer_gives_inl_of_the_bow():
    bow = 2.0 * (1 - IDEAL**2) / 128
    dnl, inl = dnl_inl(sine_codes(IDEAL + bow))
    assert np.abs(inl).max() == pytest.approx(2.0, abs=0.15)
    assert np.argmax(np.abs(inl)) == pytest.approx(127, abs=3)


def test_sine_that_does_not_reach_the_ends_is_refused():
    with pytest.raises(RecordError):
        dnl_inl(sine_codes(IDEAL, amplitude=0.9))


def test_short_or_out_of_range_records_are_refused():
    with pytest.raises(RecordError):
        dnl_inl(np.arange(256))
    with pytest.raises(RecordError):
        dnl_inl(np.concatenate([sine_codes(IDEAL), [256]]))


def test_command_fails_on_a_garbled_file(tmp_path, capsys):
    path = tmp_path / "codes.txt"
    path.write_text("12\nabc\n")
    assert main([str(path)]) == 1
    assert "not a code" in capsys.readouterr().err
