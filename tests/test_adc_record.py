from pathlib import Path

import numpy as np
import pytest

from adc_record import average_power_mw, cm_error_mv, codes_at_edges, falling_edges, main, read_table
from spectrum import RecordError

CASES = Path(__file__).parent / "cases"
PERIOD = 10e-9
VDD = 1.8


def clocked_table(codes, step=0.1e-9):
    """A dclk of PERIOD that rises at k*PERIOD; each code appears 1 ns after a rising edge."""
    time = np.arange(0, len(codes) * PERIOD, step)
    phase = np.mod(time, PERIOD)
    edge = 0.2e-9
    clock = VDD * np.clip(np.minimum(phase / edge, (PERIOD / 2 + edge - phase) / edge), 0, 1)
    index = np.clip(np.floor((time - 1e-9) / PERIOD).astype(int), -1, len(codes) - 1)
    value = np.where(index >= 0, np.array(codes)[np.maximum(index, 0)], 0)
    table = {"time": time, "dclk": clock, "valid": np.where(index >= 0, VDD, 0.0)}
    for bit in range(8):
        table[f"d{bit}"] = VDD * ((value >> bit) & 1)
    return table


BITS = [f"d{bit}" for bit in range(7, -1, -1)]


def test_falling_edges_are_found_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    clock = np.array([0.0, 1.8, 1.8, 0.0, 0.0])
    assert falling_edges(time, clock, 0.9) == pytest.approx([2.5])


def test_codes_are_read_at_falling_edges_in_order():
    codes = [3, 200, 17, 255, 0, 128]
    found, edges = codes_at_edges(clocked_table(codes), BITS, "dclk", "valid", VDD / 2)
    assert list(found) == codes
    assert np.all(np.diff(edges) > 0)


def test_reading_at_rising_edges_would_shift_the_record():
    codes = [3, 200, 17, 255, 0, 128]
    table = clocked_table(codes)
    inverted = dict(table, dclk=VDD - table["dclk"])
    found, _ = codes_at_edges(inverted, BITS, "dclk", "valid", VDD / 2)
    assert list(found) != codes


def test_bit_order_is_msb_first():
    found, _ = codes_at_edges(clocked_table([1, 128]), BITS, "dclk", "valid", VDD / 2)
    assert list(found) == [1, 128]


def test_codes_before_valid_are_dropped():
    table = clocked_table([5, 6, 7, 8])
    table["valid"] = np.where(table["time"] > 2 * PERIOD, VDD, 0.0)
    found, _ = codes_at_edges(table, BITS, "dclk", "valid", VDD / 2)
    assert list(found) == [7, 8]


@pytest.mark.parametrize("first, second", [(0.905, 0.892), (0.892, 0.905)])
def test_cm_error_takes_the_worst_amplifier_in_either_order(first, second):
    time = np.linspace(0, 1e-6, 11)
    table = {"time": time, "cm1": np.full(11, first), "cm2": np.full(11, second)}
    assert cm_error_mv(table, ["cm1", "cm2"], [0.5e-6], 0.9) == pytest.approx(8.0)


@pytest.mark.parametrize("early, late", [(0.95, 0.901), (0.901, 0.95)])
def test_cm_error_takes_the_worst_instant_in_either_order(early, late):
    time = np.array([0.0, 1.0, 2.0, 3.0])
    table = {"time": time, "cm1": np.array([0.0, early, late, 0.9])}
    assert cm_error_mv(table, ["cm1"], [1.0, 2.0], 0.9) == pytest.approx(50.0)


def test_cm_error_below_target_counts_as_error():
    table = {"time": np.array([0.0, 1.0]), "cm1": np.array([0.88, 0.88])}
    assert cm_error_mv(table, ["cm1"], [0.5], 0.9) == pytest.approx(20.0)


def test_cm_instants_outside_the_table_fail():
    table = {"time": np.array([0.0, 1.0]), "cm1": np.array([0.9, 0.9])}
    with pytest.raises(RecordError, match="outside"):
        cm_error_mv(table, ["cm1"], [2.0], 0.9)


def test_average_power_of_a_square_wave():
    time = np.array([0.0, 1.0, 1.0, 2.0])
    table = {"time": time, "power": np.array([4e-3, 4e-3, 2e-3, 2e-3])}
    assert average_power_mw(table, "power", 0.0, 2.0) == pytest.approx(3.0)


@pytest.mark.parametrize("name, words", [
    ("table_short_row.txt", "columns"),
    ("table_nan.txt", "not a number|not finite"),
    ("table_header_only.txt", "holds no data"),
    ("no_such_table.txt", "no such file"),
])
def test_bad_tables_fail_clearly(name, words):
    with pytest.raises(RecordError, match=words):
        read_table(CASES / name)


def test_missing_column_is_named():
    with pytest.raises(RecordError, match="no column valid"):
        codes_at_edges({"time": np.array([0.0, 1.0]), "dclk": np.array([1.8, 0.0])}, BITS, "dclk", "valid", 0.9)


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_command_on_a_whole_run_folder(tmp_path, capsys):
    period = PERIOD
    codes = np.floor(128 + 120 * np.sin(2 * np.pi * 19 * np.arange(80) / 64 + 0.3)).astype(int)
    digital = clocked_table(list(codes))
    write_table(tmp_path / "codes.txt", digital)
    time = digital["time"]
    analog = {"time": time, "power": np.full(time.size, 5e-3)}
    for amplifier in range(1, 7):
        analog[f"cm{amplifier}"] = np.full(time.size, 0.9 + amplifier * 1e-3)
    write_table(tmp_path / "analog.txt", analog)
    assert main([str(tmp_path), "--period", str(period), "--clock-start", "0", "--vdd", "1.8", "--startup-cycles", "2", "--fill-cycles", "1"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["cm_error_mv"]) == pytest.approx(6.0, abs=1e-3)
    assert float(printed["power_mw"]) == pytest.approx(5.0, abs=1e-3)
    assert float(printed["sndr_db"]) > 45
    assert len((tmp_path / "record.txt").read_text().split()) == 64


def test_command_fails_without_its_tables(tmp_path, capsys):
    assert main([str(tmp_path), "--period", "1e-8", "--clock-start", "0", "--vdd", "1.8"]) == 1
    assert "no such file" in capsys.readouterr().err
