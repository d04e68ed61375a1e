"""Characterises the six stages and the flash for the real-number model, and writes model_params.txt."""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
NOISE_TEMPLATE = BENCHES / "model_noise.sp"

PERIOD = 1 / 15e6
TCLK = 20e-9
FIRST_CYCLE = 3  # searches and levels start here; the bias and the common-mode loops settle before
BOLTZMANN = 1.380649e-23

# Residues are read at the end of the hold window and 2 and 4 ns before it.
HOLD_WINDOW = 31e-9
READ_OFFSETS = (-4e-9, -2e-9, 0.0)

# Driver timing inside a cycle. Odd-first chains get their level late in the previous p2, the flash chain early
# in p1 (its stage 6 samples on p2). A search step follows its decision by 6 ns and lasts 1 + 8 + 1 ns.
LEVEL_SET_ODD = PERIOD / 2 + 20e-9
LEVEL_SET_EVEN = 10e-9
STEP_DELAY = 6e-9
EDGE = 1e-9
STEP_FLAT = 8e-9

# Ramp cycles: 40 mV/ns differential, centred on the nominal p1e fall (measured at tt), 4 ns either side.
RAMP_SLOPE = 40e6
RAMP_HALF_WIDTH = 4e-9
SAMPLE_EDGE_NOMINAL = PERIOD / 2 + 1.37e-9
RAMP_LEVELS = (-0.6, 0.0, 0.6)

FULL_SCALE = 0.79
CONDITION_LIMIT = 1e3

# Nominal Cs + Cf per side: 200 + 200 fF (stage 1), 100 + 100 fF (stage 2), 50 + 50 fF (stages 3 to 6).
SAMPLING_CAPACITANCE = {1: 400e-15, 2: 200e-15, 3: 100e-15, 4: 100e-15, 5: 100e-15, 6: 100e-15}

# Holding cell, its load and the bias_gen outputs that feed them (ib1 gives 10 uA, the others 5 uA).
NOISE_CIRCUITS = {
    1: ("stage1", "stage2", "ibhold ibnext vdd vdd vdd vdd"),
    2: ("stage2", "stage3", "vdd ibhold ibnext vdd vdd vdd"),
    3: ("stage3", "stage3", "vdd ibhold ibnext vdd vdd vdd"),
}
NOISE_BAND = (100e3, 10e9)
NOISE_POINTS_PER_DECADE = 20

# KLU needed four to seven times the Newton iterations of the default solver on the decks of stage3 cells, and
# at reltol 1e-4 it stopped the stage-1 deck on a timestep too small, so only the stage-1 deck at the converter's
# settings uses it (1.5 times faster there).
TRANSIENT_SETTINGS = {
    "converter": {"step": "0.5n", "options": "", "reltol": 1e-3, "klu": {"model_stages12"}},
    "tight": {"step": "0.1n", "options": ".option reltol=1e-4", "reltol": 1e-4, "klu": set()},
}

PARAMETER_NAMES = (
    ["vref_v", "sample_time_s", "track_delay_low_s", "track_delay_mid_s", "track_delay_high_s"]
    + [
        f"stage{k}_{name}"
        for k in range(1, 7)
        for name in ("gain", "cubic", "dac_gain", "offset_v", "mid_offset_v", "settle", "threshold_high_v",
                     "threshold_low_v",
                     "ota_noise_v", "ktc_noise_v")
    ]
    + ["flash_threshold_high_v", "flash_threshold_mid_v", "flash_threshold_low_v"]
)


class CharacterisationError(Exception):
    pass


# SCHEDULE

@dataclass
class Search:
    name: str  # suffix of the deck's use, step and search nets
    stage: int  # the stage whose comparator decides, 7 for the flash
    side: str
    level: float  # driver level that puts the stage's input on it
    gain: float  # change of the stage's input per volt of driver
    steps: tuple  # halving steps at the stage's input (V)
    cycles: list = field(default_factory=list)


@dataclass
class Chain:
    name: str
    deck: str
    stages: tuple  # the stages whose transfers it gives
    driver: str  # column of the differential drive
    odd_first: bool
    plan: list  # ("search", Search), ("level", V) or ("ramp", V), one a cycle from FIRST_CYCLE


# Each deck has its own clock_gen with the rest of the converter lumped on it, because a deck's run time grows
# with the square of its devices in ngspice's subcircuit expansion and with the union of its chains' events.
DECKS = {
    "model_stages12": ["time", "v(vdd)", "vref", "v(p1)", "v(p2)", "v(p1e)", "v(p2e)", "v(drive)", "pins", "res1",
                       "res2", "v(b1h)", "v(b1l)", "v(b2h)", "v(b2l)"],
    "model_stages3456": ["time", "v(vdd)", "vref", "v(p1)", "v(p2)", "v(p1e)", "v(p2e)", "v(driveb)", "v(drivec)",
                         "res3", "res4", "res5", "res6", "v(b3h)", "v(b3l)", "v(b4h)", "v(b4l)", "v(b5h)", "v(b5l)",
                         "v(b6h)", "v(b6l)"],
    "model_flash": ["time", "v(vdd)", "vref", "v(p1)", "v(p2)", "v(p1e)", "v(p2e)", "v(drive)", "res6", "v(fh)",
                    "v(fm)", "v(fl)"],
}


# Steps between decisions, at the searched input: three decisions for a stage comparator (+-60 mV reach, the
# threshold known within 10 mV), five for a flash comparator, which has no redundancy (+-60 mV, within 2 mV).
STAGE_STEPS = (0.040, 0.020)
FLASH_STEPS = (0.032, 0.016, 0.008, 0.004)


def stage_searches(odd):
    even = odd + 1
    return [
        Search(f"{odd}h", odd, "high", 0.2, 1.0, STAGE_STEPS),
        Search(f"{odd}l", odd, "low", -0.2, 1.0, STAGE_STEPS),
        Search(f"{even}h", even, "high", 0.1, 2.0, STAGE_STEPS),
        Search(f"{even}l", even, "low", -0.1, 2.0, STAGE_STEPS),
    ]


def build_chains():
    """The four chains with their per-cycle plans; searches alternate so that each waits for its own step."""
    chains = []
    for name, deck, odd, driver, tail in (
        ("a", "model_stages12", 1, "v(drive)", [("ramp", level) for level in RAMP_LEVELS]),
        ("b", "model_stages3456", 3, "v(driveb)", []),
        ("c", "model_stages3456", 5, "v(drivec)", []),
    ):
        searches = stage_searches(odd)
        plan = [("search", searches[k % 4]) for k in range(4 * (len(STAGE_STEPS) + 1))]
        plan += [("level", FULL_SCALE), ("level", -FULL_SCALE)] + tail
        chains.append(Chain(name, deck, (odd, odd + 1), driver, True, plan))

    # Stage 6 holds near +0.6 V (D = +1, residue near +0.4 V), 0 and -0.6 V for the three flash comparators.
    flash = [
        Search("fh", 7, "high", 0.6, 2.0, FLASH_STEPS),
        Search("fm", 7, "mid", 0.0, 2.0, FLASH_STEPS),
        Search("fl", 7, "low", -0.6, 2.0, FLASH_STEPS),
    ]
    plan = [("search", flash[k % 3]) for k in range(3 * (len(FLASH_STEPS) + 1))]
    chains.append(Chain("d", "model_flash", (), "v(drive)", False, plan))

    for chain in chains:
        for offset, (kind, item) in enumerate(chain.plan):
            if kind == "search":
                item.cycles.append(FIRST_CYCLE + offset)
    return chains


def distinct_searches(chain):
    return list({id(item): item for kind, item in chain.plan if kind == "search"}.values())


def cycle_start(n):
    return TCLK + n * PERIOD


def level_set_time(chain, n):
    """When the driver takes the level that the chain's first stage samples in cycle n."""
    if chain.odd_first:
        return cycle_start(n - 1) + LEVEL_SET_ODD
    return cycle_start(n) + LEVEL_SET_EVEN


def step_time(search, chain, n):
    """Start of the step window after the decision on the sample of cycle n."""
    if search.stage == 7:
        return cycle_start(n + 1) + PERIOD / 2 + STEP_DELAY
    if search.stage % 2 == 1:
        return cycle_start(n) + PERIOD / 2 + STEP_DELAY
    return cycle_start(n + 1) + STEP_DELAY


def last_cycle(chains):
    return max(FIRST_CYCLE + len(chain.plan) - 1 for chain in chains)


def stop_time(chains):
    """Past the last flash decision and the end of the last hold window of an even stage."""
    return cycle_start(last_cycle(chains) + 1) + PERIOD / 2 + 15e-9


def pwl(points):
    """PWL pairs for the deck, four a line."""
    pairs = [f"{t * 1e9:.4f}n {v:.6g}" for t, v in points]
    lines = [" ".join(pairs[k:k + 4]) for k in range(0, len(pairs), 4)]
    return "\n+ ".join(lines)


def schedule_sources(chains):
    """{deck field: PWL text} for every chain's base level and every search's use and step windows."""
    fields = {}
    for chain in chains:
        base = [(0.0, 0.0)]
        uses = {}
        steps = {}
        for offset, (kind, item) in enumerate(chain.plan):
            n = FIRST_CYCLE + offset
            start = level_set_time(chain, n)
            if kind == "search":
                value = item.level
            elif kind == "level":
                value = item
            else:
                value = item - RAMP_SLOPE * RAMP_HALF_WIDTH
            base += [(start, base[-1][1]), (start + EDGE, value)]
            if kind == "ramp":
                centre = cycle_start(n) + SAMPLE_EDGE_NOMINAL
                base += [(centre - RAMP_HALF_WIDTH, value),
                         (centre + RAMP_HALF_WIDTH, item + RAMP_SLOPE * RAMP_HALF_WIDTH)]
            for search in distinct_searches(chain):
                use = uses.setdefault(search.name, [(0.0, 0.0)])
                now = 1.0 if item is search else 0.0
                use += [(start, use[-1][1]), (start + EDGE, now)]
        fields[f"base{chain.name}"] = pwl(base)
        for name, points in uses.items():
            fields[f"use{name}"] = pwl(points)

        for search in distinct_searches(chain):
            points = [(0.0, 0.0)]
            for k, n in enumerate(search.cycles[:-1]):
                begin = step_time(search, chain, n)
                amplitude = search.steps[k] / search.gain
                points += [(begin, 0.0), (begin + EDGE, amplitude), (begin + EDGE + STEP_FLAT, amplitude),
                           (begin + 2 * EDGE + STEP_FLAT, 0.0)]
                if begin + 2 * EDGE + STEP_FLAT >= level_set_time(chain, search.cycles[k + 1]):
                    raise CharacterisationError(f"search {search.name} is stepped after its next level is set")
            steps[search.name] = points
        for name, points in steps.items():
            fields[f"step{name}"] = pwl(points)
    return fields


# DECKS

RUNNING = set()  # ngspice processes, stopped when another job fails
STOP = threading.Event()
LOCK = threading.Lock()
NGSPICE_ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                           r"no such (command|vector|plot)|undefined parameter|unable to open|singular matrix",
                           re.IGNORECASE)


def fill(template, fields):
    text = template.read_text()
    for name, value in fields.items():
        text = text.replace(f"@{name}@", str(value))
    left = sorted(set(re.findall(r"@([A-Za-z0-9_]+)@", text)))
    if left:
        raise CharacterisationError(f"{template.name}: fields left unfilled: {', '.join(left)}")
    return text


def run_ngspice(deck, folder, log_name):
    """Runs one deck in batch on one thread; a non-zero exit or an error line in its log is a failure."""
    log = folder / log_name
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with LOCK:
        if STOP.is_set():
            raise CharacterisationError(f"{deck.name} not run, another deck failed")
        out = open(log, "w")
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                   env=environment)
        RUNNING.add(process)
    try:
        returncode = process.wait()
    finally:
        out.close()
        with LOCK:
            RUNNING.discard(process)
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if NGSPICE_ERROR.search(line)]
    if returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or f"exit {returncode}"
        raise CharacterisationError(f"ngspice failed on {deck.name} ({detail}), see {log}")
    return text


# READING

def read_table(path, names):
    """{column: values} from an ngspice wrdata file (wr_vecnames, wr_singlescale) that must hold the named columns."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise CharacterisationError(f"{path}: holds no data")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise CharacterisationError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise CharacterisationError(f"{path}:{number}: {len(words)} columns, the header names {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise CharacterisationError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise CharacterisationError(f"{path}: holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise CharacterisationError(f"{path}: the first column runs backwards")
    return {name: data[:, k] for k, name in enumerate(header)}


def crossing(t, v, level, rising, start, stop):
    """The one crossing of level in (start, stop), interpolated; none or several is an error."""
    above = v > level
    where = np.nonzero(above[1:] != above[:-1])[0]
    where = where[above[where + 1] == rising]
    share = (level - v[where]) / (v[where + 1] - v[where])
    times = t[where] + share * (t[where + 1] - t[where])
    times = times[(times > start) & (times < stop)]
    if times.size != 1:
        kind = "rising" if rising else "falling"
        raise CharacterisationError(f"{times.size} {kind} crossings in {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return float(times[0])


def aitken(readings, resolution):
    """Settled value from three readings 2 ns apart; the last reading where the change is below resolution or is
    not a geometric decay."""
    first, second, last = readings
    late = last - second
    early = second - first
    if abs(late) <= resolution:
        return last
    ratio = late / early if early != 0 else math.inf
    if not 0 < ratio < 1:
        return last
    return last + late * ratio / (1 - ratio)


def fit_stage(x, residue, decision, vref):
    """G, C, Gdac, offset, the middle branch's further offset and the rms misfit of
    residue = G x + C x^3 - Gdac D vref + offset + (mid offset where D = 0), by least squares."""
    x = np.asarray(x, dtype=float)
    residue = np.asarray(residue, dtype=float)
    decision = np.asarray(decision, dtype=float)
    if not (x.size == residue.size == decision.size) or x.size < 7:
        raise CharacterisationError(f"{x.size} points are too few for a five-term fit")
    matrix = np.column_stack([x, x ** 3, -decision * vref, np.ones_like(x), (decision == 0).astype(float)])
    scale = np.linalg.norm(matrix, axis=0)
    if np.any(scale == 0):
        raise CharacterisationError("a fit column is all zero (no spread of x or of D)")
    normalised = matrix / scale
    singular = np.linalg.svd(normalised, compute_uv=False)
    condition = singular[0] / singular[-1] if singular[-1] > 0 else math.inf
    if not condition < CONDITION_LIMIT:
        raise CharacterisationError(f"the fit is ill-conditioned (condition {condition:.3g})")
    solution, *_ = np.linalg.lstsq(normalised, residue, rcond=None)
    gain, cubic, dac_gain, offset, mid_offset = solution / scale
    misfit = residue - matrix @ (solution / scale)
    return gain, cubic, dac_gain, offset, mid_offset, float(np.sqrt(np.mean(misfit ** 2)))


def invert_stage(residue, decision, vref, gain, cubic, dac_gain, offset):
    """The input x at which the fitted transfer gives this residue, by Newton from the linear solution."""
    target = residue + dac_gain * decision * vref - offset
    x = target / gain
    for _ in range(20):
        x -= (gain * x + cubic * x ** 3 - target) / (gain + 3 * cubic * x ** 2)
    return x


def threshold_from_search(levels, decisions, tolerance):
    """Mid-point between the highest input decided low and the lowest decided high."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if levels.size == 0 or levels.size != decisions.size:
        raise CharacterisationError("a search holds no decisions")
    if decisions.all() or not decisions.any():
        raise CharacterisationError(f"a search never crossed its threshold (inputs {levels.min() * 1e3:.1f} to "
                                    f"{levels.max() * 1e3:.1f} mV, all decided {'high' if decisions.all() else 'low'})")
    below = levels[~decisions].max()
    above = levels[decisions].min()
    if below > above + tolerance:
        raise CharacterisationError(f"a search decided high at {above * 1e3:.2f} mV and low at {below * 1e3:.2f} mV")
    return 0.5 * (below + above)


def logic_level(value, vdd):
    """1 or 0 for a comparator output, which must sit within 30 % of vdd of a rail."""
    if value > 0.7 * vdd:
        return 1
    if value < 0.3 * vdd:
        return 0
    raise CharacterisationError(f"a comparator output reads {value:.3f} V, between the rails")


def noise_rms(path):
    """Output rms noise in V from an onoise_spectrum file (V/sqrt(Hz)), by the trapezoid rule over its band."""
    table = read_table(path, ["frequency", "onoise_spectrum"])
    frequency = table["frequency"]
    density = table["onoise_spectrum"] ** 2
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0):
        raise CharacterisationError(f"{path}: not a frequency sweep")
    return float(np.sqrt(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(frequency))))


def run_noise(cell, common, folder):
    """Output rms noise of one stage cell in hold, from its own deck, after a check of its operating point."""
    hold, following, bias = NOISE_CIRCUITS[cell]
    name = f"model_noise_stage{cell}"
    deck = folder / f"{name}.sp"
    deck.write_text(fill(NOISE_TEMPLATE, {
        **common, "HOLD": hold, "NEXT": following, "BIAS": bias, "DATA": f"{name}.txt",
        "POINTS": NOISE_POINTS_PER_DECADE, "FSTART": f"{NOISE_BAND[0]:g}", "FSTOP": f"{NOISE_BAND[1]:g}",
    }))
    log = run_ngspice(deck, folder, f"{name}.log")
    match = re.search(r"^operating_point = (\S+) (\S+)", log, re.MULTILINE)
    if not match:
        raise CharacterisationError(f"{name}: no operating point in the log")
    positive, negative = float(match.group(1)), float(match.group(2))
    if abs(positive - negative) > 0.05 or abs((positive + negative) / 2 - 0.9) > 0.1:
        raise CharacterisationError(f"{name}: outputs at {positive:.3f} and {negative:.3f} V in hold")
    return noise_rms(folder / f"{name}.txt")


# MEASUREMENT

class Waveforms:
    def __init__(self, table, vdd):
        self.table = table
        self.t = table["time"]
        self.half = vdd / 2
        self.vdd = vdd

    def at(self, name, instant):
        if not self.t[0] <= instant <= self.t[-1]:
            raise CharacterisationError(f"{name} is read at {instant * 1e9:.2f} ns, outside the run")
        return float(np.interp(instant, self.t, self.table[name]))

    def edge(self, name, rising, start, stop):
        try:
            return crossing(self.t, self.table[name], self.half, rising, start, stop)
        except CharacterisationError as error:
            raise CharacterisationError(f"{name}: {error}") from None

    def p1e_fall(self, n):
        """Fall of p1e in cycle n, when odd stages and the flash sample."""
        start = cycle_start(n)
        return self.edge("v(p1e)", False, start + PERIOD / 4, start + 3 * PERIOD / 4)

    def p2e_fall(self, n):
        """Fall of p2e at the end of cycle n, when even stages sample."""
        start = cycle_start(n)
        return self.edge("v(p2e)", False, start + 3 * PERIOD / 4, start + 5 * PERIOD / 4)

    def p1_rise(self, n):
        start = cycle_start(n)
        return self.edge("v(p1)", True, start - PERIOD / 4, start + PERIOD / 4)

    def p2_rise(self, n):
        start = cycle_start(n)
        return self.edge("v(p2)", True, start + PERIOD / 4, start + 3 * PERIOD / 4)


def measure_stage_cycle(waves, stage, n, driver, resolution):
    """Input, settled and final residue, decision and reference of one stage's sample of cycle n."""
    if stage % 2 == 1:
        sample = waves.p1e_fall(n)
        end = min(waves.p2_rise(n) + HOLD_WINDOW, waves.p2e_fall(n))
        x = waves.at(driver, sample)
    else:
        sample = waves.p2e_fall(n)
        end = min(waves.p1_rise(n + 1) + HOLD_WINDOW, waves.p1e_fall(n + 1))
        x = waves.at(f"res{stage - 1}", sample)
    readings = [waves.at(f"res{stage}", end + offset) for offset in READ_OFFSETS]
    high = logic_level(waves.at(f"v(b{stage}h)", end), waves.vdd)
    low = logic_level(waves.at(f"v(b{stage}l)", end), waves.vdd)
    if high and not low:
        raise CharacterisationError(f"stage {stage}, cycle {n}: the upper comparator fired and the lower did not")
    return {
        "x": x,
        "settled": aitken(readings, resolution * abs(readings[-1]) + 1e-6),
        "end": readings[-1],
        "decision": high + low - 1,
        "vref": waves.at("vref", end),
        "sample": sample,
        "high": high,
        "low": low,
    }


def measure(waves_by_deck, chains, reltol):
    """Every stage's points, every search's threshold, vref and the stage-1 sampling instant."""
    results = {"stages": {}, "searches": {}}
    vref_readings = []

    # STAGE TRANSFERS
    for chain in chains:
        waves = waves_by_deck[chain.deck]
        for stage in chain.stages:
            points = []
            for offset, (kind, item) in enumerate(chain.plan):
                n = FIRST_CYCLE + offset
                try:
                    point = measure_stage_cycle(waves, stage, n, chain.driver, reltol)
                except CharacterisationError as error:
                    raise CharacterisationError(f"stage {stage}, cycle {n}: {error}") from None
                point.update(kind=kind, item=item, cycle=n)
                points.append(point)
                vref_readings.append(point["vref"])
            results["stages"][stage] = points
    results["vref"] = float(np.mean(vref_readings))

    # THRESHOLDS
    for chain in chains:
        waves = waves_by_deck[chain.deck]
        for search in distinct_searches(chain):
            levels, decisions = [], []
            for n in search.cycles:
                if search.stage == 7:
                    sample = waves.p1e_fall(n + 1)
                    levels.append(waves.at("res6", sample))
                    decisions.append(logic_level(waves.at(f"v({search.name})", sample + 10e-9), waves.vdd))
                else:
                    point = next(p for p in results["stages"][search.stage] if p["cycle"] == n)
                    levels.append(point["x"])
                    decisions.append(point[search.side])
            try:
                value = threshold_from_search(levels, decisions, search.steps[-1])
            except CharacterisationError as error:
                raise CharacterisationError(f"search {search.name}: {error}") from None
            results["searches"][search.name] = (search, value, levels, decisions)

    # SAMPLING INSTANT
    first = next(chain for chain in chains if chain.name == "a")
    waves = waves_by_deck[first.deck]
    cycles = range(FIRST_CYCLE, FIRST_CYCLE + len(first.plan))
    results["sample_time"] = float(np.mean([waves.p1e_fall(n) - cycle_start(n) for n in cycles]))
    results["stage1_waves"] = waves
    results["stage1_driver"] = first.driver
    return results


def characterise(results, noise_rms_by_cell, temperature):
    """The parameter set from the measured points, the searches and the noise."""
    vref = results["vref"]
    parameters = {"vref_v": vref, "sample_time_s": results["sample_time"]}
    misfits = {}
    fits = {}
    for stage in range(1, 7):
        points = [p for p in results["stages"][stage] if not (stage == 1 and p["kind"] == "ramp")]
        x = [p["x"] for p in points]
        settled = [p["settled"] for p in points]
        decision = [p["decision"] for p in points]
        try:
            gain, cubic, dac_gain, offset, mid_offset, misfit = fit_stage(x, settled, decision, vref)
        except CharacterisationError as error:
            raise CharacterisationError(f"stage {stage}: {error}") from None
        full_scale = [p for p in results["stages"][stage] if p["kind"] == "level" and abs(p["item"]) == FULL_SCALE]
        if not full_scale:
            raise CharacterisationError(f"stage {stage}: no full-scale cycle")
        settle = float(np.mean([(p["settled"] - p["end"]) / p["settled"] for p in full_scale]))
        fits[stage] = (gain, cubic, dac_gain, offset)
        misfits[stage] = misfit
        cell = min(stage, 3)
        parameters.update({
            f"stage{stage}_gain": gain,
            f"stage{stage}_cubic": cubic,
            f"stage{stage}_dac_gain": dac_gain,
            f"stage{stage}_offset_v": offset,
            f"stage{stage}_mid_offset_v": mid_offset,
            f"stage{stage}_settle": settle,
            f"stage{stage}_ota_noise_v": noise_rms_by_cell[cell] / gain,
            f"stage{stage}_ktc_noise_v": math.sqrt(2 * BOLTZMANN * (temperature + 273.15)
                                                   / SAMPLING_CAPACITANCE[stage]),
        })

    for search, value, _, _ in results["searches"].values():
        if search.stage == 7:
            parameters[f"flash_threshold_{search.side}_v"] = value
        else:
            parameters[f"stage{search.stage}_threshold_{search.side}_v"] = value

    # TRACKING DELAY
    # Each ramp is referred to the static points of its own decision, with their own offset, because stage 1's
    # offset differs between D = 0 and D = +-1 by more than a ramp moves in 20 ps.
    waves = results["stage1_waves"]
    driver = results["stage1_driver"]
    gain, cubic, dac_gain, _ = fits[1]
    static = [p for p in results["stages"][1] if p["kind"] != "ramp"]
    for point in (p for p in results["stages"][1] if p["kind"] == "ramp"):
        same = [p for p in static if p["decision"] == point["decision"]]
        if not same:
            raise CharacterisationError(f"no static point of stage 1 with D = {point['decision']}")
        offset = float(np.mean([p["settled"] - gain * p["x"] - cubic * p["x"] ** 3 + dac_gain * p["decision"] * vref
                                for p in same]))
        x_effective = invert_stage(point["settled"], point["decision"], vref, gain, cubic, dac_gain, offset)
        sample = point["sample"]
        slope = (waves.at(driver, sample + 1e-9) - waves.at(driver, sample - 1e-9)) / 2e-9
        if not 0.5 * RAMP_SLOPE < slope < 1.5 * RAMP_SLOPE:
            raise CharacterisationError(f"the ramp of cycle {point['cycle']} has a slope of {slope * 1e-6:.1f} mV/ns")
        side = {RAMP_LEVELS[0]: "low", RAMP_LEVELS[1]: "mid", RAMP_LEVELS[2]: "high"}[point["item"]]
        parameters[f"track_delay_{side}_s"] = (point["x"] - x_effective) / slope

    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    if missing:
        raise CharacterisationError(f"no value for {', '.join(missing)}")
    bad = [name for name in PARAMETER_NAMES if not math.isfinite(parameters[name])]
    if bad:
        raise CharacterisationError(f"not finite: {', '.join(bad)}")
    return parameters, misfits


def write_parameters(path, parameters):
    lines = [f"{name} {parameters[name]:.9g}" for name in PARAMETER_NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


# MAIN

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise CharacterisationError(f"${name} is not set; run this under signoff")
    return value


def run_transient(deck, chains, settings, common, folder, vdd):
    """Writes and runs one transient deck and returns its waveforms, checked to the end of the run."""
    tstop = stop_time(chains)
    options = [line for line in (settings["options"], ".option klu" if deck in settings["klu"] else "") if line]
    text = fill(BENCHES / f"{deck}.sp", {
        **common, **schedule_sources(chains),
        "PERIOD": f"{PERIOD:.10g}", "TCLK": f"{TCLK:.10g}", "DATA": f"{deck}.txt",
        "TRAN": "\n".join(options + [f".tran {settings['step']} {tstop * 1e9:.3f}n uic"]),
    })
    (folder / f"{deck}.sp").write_text(text)
    run_ngspice(folder / f"{deck}.sp", folder, f"{deck}.log")
    table = read_table(folder / f"{deck}.txt", DECKS[deck])
    if table["time"][-1] < tstop * (1 - 1e-6):
        raise CharacterisationError(f"{deck}: the transient stopped at {table['time'][-1] * 1e9:.1f} ns")
    return Waveforms(table, vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tight", action="store_true",
                        help="reltol 1e-4 and a 0.1 ns step cap (the residue bench's) in place of the converter's")
    parser.add_argument("--jobs", type=int, default=1, help="decks run side by side, one thread each")
    args = parser.parse_args(argv)
    settings = TRANSIENT_SETTINGS["tight" if args.tight else "converter"]

    try:
        folder = Path(environment("SIGNOFF_DIR"))
        common = {"HEADER": environment("SIGNOFF_HEADER"), "NETLIST": environment("SIGNOFF_NETLIST"), "ROOT": ROOT}
        vdd = float(environment("SIGNOFF_VDD"))
        temperature = float(environment("SIGNOFF_TEMP"))
        folder.mkdir(parents=True, exist_ok=True)
        chains = build_chains()

        # The longest decks go first.
        jobs = {deck: (run_transient, deck, [chain for chain in chains if chain.deck == deck], settings, common,
                       folder, vdd) for deck in DECKS}
        jobs.update({f"noise_stage{cell}": (run_noise, cell, common, folder) for cell in NOISE_CIRCUITS})
        seconds = {}

        def timed(name):
            started = time.monotonic()
            function, *arguments = jobs[name]
            value = function(*arguments)
            seconds[name] = time.monotonic() - started
            return value

        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            futures = {pool.submit(timed, name): name for name in jobs}
            outcome = {}
            try:
                for future in concurrent.futures.as_completed(futures):
                    outcome[futures[future]] = future.result()
            except BaseException:
                with LOCK:
                    STOP.set()
                    for process in RUNNING:
                        process.terminate()
                raise

        waves_by_deck = {deck: outcome[deck] for deck in DECKS}
        noise_by_cell = {cell: outcome[f"noise_stage{cell}"] for cell in NOISE_CIRCUITS}
        results = measure(waves_by_deck, chains, settings["reltol"])
        parameters, misfits = characterise(results, noise_by_cell, temperature)
        write_parameters(folder / "model_params.txt", parameters)
    except CharacterisationError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    # Run times go to stderr, which signoff keeps in the log without judging them.
    print("characterise: " + ", ".join(f"{name} {value:.1f} s" for name, value in seconds.items()), file=sys.stderr)
    for k in range(1, 7):
        print(f"stage{k}_gain = {parameters[f'stage{k}_gain']:.5f}")
        print(f"stage{k}_offset_mv = {1e3 * parameters[f'stage{k}_offset_v']:.3f}")
        print(f"stage{k}_mid_offset_mv = {1e3 * parameters[f'stage{k}_mid_offset_v']:.3f}")
        print(f"stage{k}_threshold_high_mv = {1e3 * parameters[f'stage{k}_threshold_high_v']:.1f}")
        print(f"stage{k}_threshold_low_mv = {1e3 * parameters[f'stage{k}_threshold_low_v']:.1f}")
    for side in ("high", "mid", "low"):
        print(f"flash_threshold_{side}_mv = {1e3 * parameters[f'flash_threshold_{side}_v']:.1f}")
    print(f"sample_time_ns = {1e9 * parameters['sample_time_s']:.4f}")
    for side in ("low", "mid", "high"):
        print(f"track_delay_{side}_ps = {1e12 * parameters[f'track_delay_{side}_s']:.1f}")
    print(f"fit_misfit_max_mv = {1e3 * max(misfits.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
