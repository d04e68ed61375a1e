"""Model against transistors on the typical 64-point record: the converter deck, the characterisation and the
model with its noise off, on the same input; prints the SNDR difference with the offset and delay differences."""

import concurrent.futures
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "model"))

import numpy as np  # noqa: E402

from adc_record import falling_edges, read_table  # noqa: E402
from run_model import build, characterise, read_parameters, run  # noqa: E402
from spectrum import RecordError, analyse, read_codes, sine_fit  # noqa: E402

PERIOD = 1 / 15e6
CLOCK_START = 20e-9
POINTS = 64
SIGNAL_BIN = 19
AMPLITUDE = 0.8 * 10 ** (-1 / 20)

# The converter deck runs 74 cycles and its record is its last 64 codes. Five dclk edges of latency put the
# sample taken in cycle 5 (cycles counted from 0 at the first clock edge) first in the record.
FIRST_SAMPLE = 5


def converter_deck(header, netlist):
    """The converter bench's own deck, with the corner's header and netlist in place of its includes.

    Stage 1 comes from the netlist (its extracted layout), so the deck's include of its schematic is dropped.
    """
    body = (ROOT / "benches/converter.inc").read_text()
    body = "".join(line + "\n" for line in body.splitlines() if "spice/stage1.spice" not in line)
    body = body.replace("$ROOT", str(ROOT)).replace(".control\n", ".control\nset num_threads=1\n", 1)
    deck = (ROOT / "benches/adc.sp").read_text().splitlines()
    title, rest = deck[0], "\n".join(deck[1:]) + "\n"
    if ".include converter.inc" not in rest:
        raise RecordError("benches/adc.sp no longer includes converter.inc")
    rest = rest.replace(".include converter.inc\n", body)
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


def run_converter(folder):
    deck = folder / "converter.sp"
    deck.write_text(converter_deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    with open(folder / "converter.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RecordError(f"the converter deck failed (see {folder / 'converter.log'})")
    # The record's own figures go to a file, so that only the comparison is printed as this bench's figures.
    with open(folder / "converter_figures.txt", "w") as figures:
        status = subprocess.run([sys.executable, str(ROOT / "tools/adc_record.py"), str(folder), "--period",
                                 repr(PERIOD), "--clock-start", repr(CLOCK_START), "--vdd", os.environ["SIGNOFF_VDD"],
                                 "--fill-cycles", "0"], stdout=figures, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise RecordError(f"the converter's record could not be read (see {folder / 'converter_figures.txt'})")
    return read_codes(folder / "record.txt")


def sampling_delay_difference(folder, parameters, vdd):
    """Mean of (the converter's effective stage-1 sampling instant - the model's) over the record, in s.

    The converter's instant is where the driven sine equals the input that stage 1's residue stands for, taken
    through the characterised stage-1 transfer, with the residue read 31 ns into the hold phase as the
    characterisation reads it. Samples near the sine's peaks, where a time has no resolution, are left out.
    """
    values = read_parameters(parameters)
    table = read_table(folder / "probe.txt")
    time, residue = table["time"], table["res1"]
    rises = falling_edges(time, -table["p2"], -vdd / 2)
    frequency = SIGNAL_BIN / (POINTS * PERIOD)
    omega = 2 * np.pi * frequency

    def driven(t):
        return AMPLITUDE * np.sin(omega * t + np.pi / 6)

    def model_instant(n):
        nominal = CLOCK_START + n * PERIOD + values["sample_time_s"]
        low, mid, high = (values[f"track_delay_{side}_s"] for side in ("low", "mid", "high"))
        v = driven(nominal)
        return nominal - (mid + (high - low) / 1.2 * v + (high + low - 2 * mid) / 0.72 * v * v)

    gain, cubic = values["stage1_gain"], values["stage1_cubic"]
    differences = []
    for n in range(FIRST_SAMPLE, FIRST_SAMPLE + POINTS):
        expected = model_instant(n)
        if abs(np.cos(omega * expected + np.pi / 6)) < 0.3:
            continue
        later = rises[rises > expected]
        if later.size == 0:
            raise RecordError(f"no hold phase after sample {n}")
        read = later[0] + 31e-9
        high = np.interp(read, time, table["b1h"]) > vdd / 2
        low = np.interp(read, time, table["b1l"]) > vdd / 2
        decision = int(high) + int(low) - 1
        level = (values["stage1_dac_gain"] * decision * values["vref_v"] - values["stage1_offset_v"]
                 - (values["stage1_mid_offset_v"] if decision == 0 else 0.0))
        target = np.interp(read, time, residue) + level
        x = target / gain
        for _ in range(20):
            x -= (gain * x + cubic * x ** 3 - target) / (gain + 3 * cubic * x ** 2)
        instant = expected
        for _ in range(20):
            instant -= (driven(instant) - x) / (omega * AMPLITUDE * np.cos(omega * instant + np.pi / 6))
        differences.append(instant - expected)
    if len(differences) < POINTS // 2:
        raise RecordError(f"only {len(differences)} samples could be timed")
    return float(np.mean(differences))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        # The converter deck and the characterisation run side by side, each on one ngspice thread at a time, so
        # that this bench, which starts late in a sign-off run, ends sooner.
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            converter = pool.submit(run_converter, folder)
            characterisation = pool.submit(characterise, folder / "characterisation", 1)
            parameters = characterisation.result()
            transistor = converter.result()
        model = run(build(folder), parameters, folder / "model_codes.txt", SIGNAL_BIN / (POINTS * PERIOD),
                    AMPLITUDE, POINTS, PERIOD, first=FIRST_SAMPLE, clock_start=CLOCK_START)
        if transistor.size != POINTS:
            raise RecordError(f"the converter's record holds {transistor.size} codes, not {POINTS}")
        model_figures = analyse(model, SIGNAL_BIN)
        transistor_figures = analyse(transistor, SIGNAL_BIN)
        _, _, model_mean = sine_fit(model, SIGNAL_BIN)
        _, _, transistor_mean = sine_fit(transistor, SIGNAL_BIN)
        lag = sampling_delay_difference(folder, parameters, float(os.environ["SIGNOFF_VDD"]))
    except (RecordError, subprocess.CalledProcessError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figures = {
        "sndr_transistor_db": transistor_figures["sndr_db"],
        "sndr_model_db": model_figures["sndr_db"],
        "delta_db": abs(model_figures["sndr_db"] - transistor_figures["sndr_db"]),
        "offset_transistor_lsb": transistor_mean - 127.5,
        "offset_model_lsb": model_mean - 127.5,
        "offset_difference_lsb": abs(model_mean - transistor_mean),
        "delay_difference_ps": abs(lag) * 1e12,
        "codes_differing": int((model != transistor).sum()),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
