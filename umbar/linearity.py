"""Input compression and intercept of UMBAR from transients on the extracted leaves, against a cascade of its blocks."""

import concurrent.futures
import csv
import io
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from . import measure, model

CONFIG = "benches/linearity.toml"
OUT = Path("build/linearity")
RECORD = Path("doc/linearity.md")
TABLE = Path("doc/linearity.csv")
CORNERS = ("tt", "slow_hot", "slow_cold")
RANGES = ("high", "low", "attenuate")
WORKERS = 3  # other jobs share the machine's eight cores

CENTRE = 6.75e9
PAIR = (6.70e9, 6.80e9)
PORT_OHMS = 50.0
SETTLE = 2.5e-9  # least time from a step's end of rise to its window
GRID = 1e-12
SPACING = 0.1e-12
STEP_WINDOW = 20 / CENTRE
PAIR_WINDOW = 10e-9  # whole periods of every product of the pair on 100 MHz
SLOPE_LIMITS = (2.5, 3.5)  # IM3 against input, dB/dB, for an intercept to stand
DRIFT_LIMIT = 0.1  # dB between the halves of a window, for a step to count as settled
IDLE_TOLERANCE = 0.01  # idle current from the operating point against the startup bench

# Staircase of each bench, (reference, first, stride) in dBm, set around the
# compression points of the first runs at tt
STAIRCASES = {
    ("chain", "high"): (-50, -40, 2),
    ("chain", "low"): (-42, -32, 2),
    ("chain", "attenuate"): (-30, -18, 2),
    ("input", "high"): (-40, -22, 2),
    ("input", "low"): (-40, -22, 2),
    ("input", "attenuate"): (-24, -12, 2),
    ("gain", "high"): (-40, -20, 2),
    ("gain", "low"): (-40, -20, 2),
    ("gain", "attenuate"): (-40, -20, 2),
    ("driver", "high"): (-30, -18, 2),
    ("driver", "low"): (-30, -18, 2),
    ("driver", "attenuate"): (-30, -18, 2),
}
PAIRS = {"high": (-50, 6), "low": (-40, 6), "attenuate": (-30, 6)}  # two-tone levels, first and stride, dBm a tone
# An unused series element is 0 H or 1 nF (24 mohm at the tone). The series
# inductor of a few fH that model.source_elements gives for a real impedance held
# the input stage's transient to steps of about 3 ps. A 1 F capacitor behind the
# source's series inductor stopped the gain stage's block runs with "timestep too
# small" under trapezoidal integration, and 1 nF lets the same run finish.
NEUTRAL_HENRIES = 0.0
NEUTRAL_FARADS = 1e-9
LEAST_OHMS = 1e-3  # reactance below this is left out

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class LinearityError(Exception):
    """A run or a measurement that gave no figure."""


# MEASUREMENT

def available_dbm(amplitude, ohms):
    """Available power of a source of this peak EMF behind this resistance."""
    if amplitude <= 0 or ohms <= 0:
        raise LinearityError(f"no available power from {amplitude:g} V behind {ohms:g} ohm")
    return 10 * math.log10(amplitude ** 2 / (8 * ohms) / 1e-3)


def delivered_dbm(amplitude, ohms):
    """Power of a tone of this peak amplitude across this resistance."""
    if amplitude <= 0 or ohms <= 0:
        raise LinearityError(f"no delivered power from {amplitude:g} V across {ohms:g} ohm")
    return 10 * math.log10(amplitude ** 2 / (2 * ohms) / 1e-3)


def plateaus(time, envelope, least):
    """Spans (start, stop, value) over which a piecewise-linear envelope holds a positive value for at least least seconds."""
    time, envelope = np.asarray(time), np.asarray(envelope)
    tolerance = 1e-6 * max(float(np.max(np.abs(envelope))), 1e-30)
    found, start = [], 0
    while start < len(envelope):
        stop = start
        while stop + 1 < len(envelope) and abs(envelope[stop + 1] - envelope[start]) <= tolerance:
            stop += 1
        if envelope[start] > tolerance and time[stop] - time[start] >= least:
            found.append((float(time[start]), float(time[stop]), float(envelope[start])))
        start = stop + 1
    return found


def compression_point(levels_dbm, gains_db, reference_db, drop_db=1.0):
    """Input level at which the gain first falls drop_db below reference_db, interpolated between steps."""
    levels, gains = np.asarray(levels_dbm, dtype=float), np.asarray(gains_db, dtype=float)
    if len(levels) < 2 or len(levels) != len(gains) or np.any(np.diff(levels) <= 0):
        raise LinearityError("compression needs two or more steps of rising level, one gain each")
    target = reference_db - drop_db
    below = np.nonzero(gains <= target)[0]
    if not len(below):
        raise LinearityError(f"the gain fell {reference_db - gains.min():.2f} dB at most, short of {drop_db:g} dB "
                             f"by the last step at {levels[-1]:.1f} dBm")
    index = below[0]
    if index == 0:
        raise LinearityError(f"the gain is already {drop_db:g} dB down at the first step, {levels[0]:.1f} dBm")
    # A third-order drop in dB grows with the input power, so the gain is
    # interpolated against power in mW rather than dBm.
    powers = 10 ** (levels[index - 1:index + 1] / 10)
    fraction = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
    return float(10 * math.log10(powers[0] + fraction * (powers[1] - powers[0])))


def intercept(input_dbm, fundamental_dbm, intermod_dbm):
    """Input third-order intercept of one two-tone level: the input plus half the distance to the IM3 product."""
    return input_dbm + (fundamental_dbm - intermod_dbm) / 2


def cascade_p1db(p1, g1, p2, g2, p3):
    """Input compression of three stages in a row, from each stage's own input P1dB (mW) and the available gains ahead."""
    if min(p1, g1, p2, g2, p3) <= 0:
        raise LinearityError("every compression point and gain of the cascade must be positive")
    return 1 / (1 / p1 + g1 / p2 + g1 * g2 / p3)


def even(table, names):
    """The named columns on an even 1 ps grid, through cubic splines of the simulator's time points.

    tone_amplitude interpolates linearly, which on the simulator's uneven steps
    loses up to a few tenths of a dB, and differently for input and output.
    """
    time = table["scale"]
    # After a rejected step ngspice writes bursts of points a few fs apart whose
    # values scatter by 1e-4 V. A spline through them swings by tenths of a volt,
    # so every point closer than SPACING to the last one kept is dropped.
    kept, last = np.zeros(len(time), dtype=bool), -math.inf
    for index, moment in enumerate(time):
        if moment - last >= SPACING:
            kept[index], last = True, moment
    if not kept[-1]:
        kept[np.flatnonzero(kept)[-1]] = False
        kept[-1] = True
    grid = np.linspace(time[0], time[-1], int(math.ceil((time[-1] - time[0]) / GRID)) + 1)
    return {"scale": grid, **{name: CubicSpline(time[kept], table[name][kept])(grid) for name in names}}


def staircase(table, source_ohms, load_ohms):
    """Input level (dBm) and transducer gain (dB) at every step of the single tone, with the step's drift (dB) over its window."""
    steps = plateaus(table["scale"], table["single_volts"], SETTLE + STEP_WINDOW)
    if len(steps) < 4:
        raise LinearityError(f"the staircase has {len(steps)} complete steps, fewer than a reference, two levels and a reference")
    table = even(table, ["source_volts", "output"])
    time = table["scale"]
    found = []
    for start, stop, value in steps:
        begin = stop - STEP_WINDOW
        source = measure.tone_amplitude(time, table["source_volts"], CENTRE, begin, stop)
        output = measure.tone_amplitude(time, table["output"], CENTRE, begin, stop)
        # The measured tone must be the envelope's, or the deck and this code
        # disagree on the frequency.
        if abs(source / value - 1) > 0.005:
            raise LinearityError(f"the source tone of the step at {start * 1e9:.1f} ns is {source:.4g} V, not {value:.4g} V")
        gain = delivered_dbm(output, load_ohms) - available_dbm(source, source_ohms)
        early = measure.tone_amplitude(time, table["output"], CENTRE, begin, begin + STEP_WINDOW / 2)
        late = measure.tone_amplitude(time, table["output"], CENTRE, begin + STEP_WINDOW / 2, stop)
        found.append((available_dbm(value, source_ohms), gain, float(measure.db20(late / early))))
    return found


def compression(table, source_ohms, load_ohms):
    """Figures of the staircase: small-signal gain, input P1dB, the reference's gain change over the staircase, and the largest drift."""
    steps = staircase(table, source_ohms, load_ohms)
    reference, *rising, after = steps
    if abs(after[0] - reference[0]) > 0.01:
        raise LinearityError(f"the last step, at {after[0]:.2f} dBm, does not repeat the reference at {reference[0]:.2f} dBm")
    levels = [step[0] for step in rising]
    if levels[0] <= reference[0]:
        raise LinearityError("the staircase does not rise from its reference")
    p1db = compression_point(levels, [step[1] for step in rising], reference[1])
    reached = [step for step in rising if step[0] <= p1db] + [next(step for step in rising if step[0] > p1db)]
    drift = max(abs(step[2]) for step in [reference, *reached])
    if drift > DRIFT_LIMIT:
        raise LinearityError(f"a step up to compression has not settled: its output moves by {drift:.2f} dB within its window")
    return {"gain_db": reference[1], "p1db_dbm": p1db, "recovery_db": after[1] - reference[1], "drift_db": drift}


def two_tone(table, source_ohms, load_ohms):
    """IIP3 at each two-tone level, the worse sideband, and the slope of that sideband's IM3 between the lowest two levels."""
    levels = plateaus(table["scale"], table["pair_volts"], SETTLE + PAIR_WINDOW)
    if len(levels) < 2:
        raise LinearityError(f"the two-tone run has {len(levels)} complete levels, not two")
    table = even(table, ["source_volts", "output"])
    time = table["scale"]
    low, high = PAIR
    sidebands = ((low, 2 * low - high), (high, 2 * high - low))
    intercepts, products = [], []
    for start, stop, value in levels:
        begin = stop - PAIR_WINDOW

        def amplitude(name, frequency):
            return measure.tone_amplitude(time, table[name], frequency, begin, stop)

        for tone in PAIR:
            if abs(amplitude("source_volts", tone) / value - 1) > 0.005:
                raise LinearityError(f"the source tone at {tone / 1e9:.2f} GHz of the level at {start * 1e9:.1f} ns "
                                     f"is not the envelope's {value:.4g} V")
        level = available_dbm(value, source_ohms)
        sides = []
        for tone, product in sidebands:
            gain = delivered_dbm(amplitude("output", tone), load_ohms) - available_dbm(amplitude("source_volts", tone), source_ohms)
            intermod = delivered_dbm(amplitude("output", product), load_ohms)
            sides.append((intercept(level, level + gain, intermod), intermod))
        intercepts.append(min(side[0] for side in sides))
        products.append((level, sides))
    worse = min(range(2), key=lambda side: products[0][1][side][0])
    (first, first_sides), (second, second_sides) = products[:2]
    slope = (second_sides[worse][1] - first_sides[worse][1]) / (second - first)
    return {"iip3_dbm": intercepts[0], "iip3_next_dbm": intercepts[1], "im3_slope": slope}


def idle_current(table):
    """Mean supply current before the first tone, in mA."""
    time = table["scale"]
    starts = [span[0] for name in ("single_volts", "pair_volts") if name in table
              for span in plateaus(time, table[name], 0.0)]
    if not starts:
        raise LinearityError("no tone in the run")
    quiet = min(starts) - 0.5e-9
    if quiet <= time[0]:
        raise LinearityError("the tone starts before any quiet time")
    return 1e3 * measure.window_mean(time, table["supply_current"], time[0], quiet)


# POST SCRIPT

def post_chain(folder):
    table = measure.read_table(folder / "linearity.dat", ["source_volts", "output", "single_volts", "pair_volts",
                                                          "supply_current"])
    return {"idle_ma": idle_current(table), **compression(table, PORT_OHMS, PORT_OHMS),
            **two_tone(table, PORT_OHMS, PORT_OHMS)}


def post_block(folder):
    ohms = {}
    for side in ("source", "load"):
        word = os.environ.get(f"SIGNOFF_{side.upper()}_OHMS")
        try:
            ohms[side] = float(word)
        except (TypeError, ValueError):
            raise LinearityError(f"SIGNOFF_{side.upper()}_OHMS is {word!r}; run the bench with --at {side}_ohms=...") from None
    table = measure.read_table(folder / "linearity.dat", ["source_volts", "output", "single_volts", "supply_current"])
    return {"idle_ma": idle_current(table), **compression(table, ohms["source"], ohms["load"])}


POSTS = {"chain": post_chain, "block": post_block}


def post(kind):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = POSTS[kind](folder)
    except (LinearityError, measure.MeasureError) as error:
        print(f"linearity post {kind}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def read_figures(path, names):
    """The named "name = value" figures of a post log; every one must be there and be a finite number."""
    path = Path(path)
    if not path.is_file():
        raise LinearityError(f"{path}: no such file; the bench or its post script did not run")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise LinearityError(f"{path}: {match[1]} is {match[2]!r}, not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise LinearityError(f"{path}: no {', '.join(missing)}")
    if not all(math.isfinite(found[name]) for name in names):
        raise LinearityError(f"{path}: a figure is not finite")
    return {name: found[name] for name in names}


# RUNS

class Runs:
    """signoff sim calls on a pool of workers, each with a run folder of its own, logged as they end."""

    def __init__(self, workers):
        self.pool = concurrent.futures.ThreadPoolExecutor(max_workers=workers)
        self.lock = threading.Lock()
        self.log = []

    def submit(self, name, benches, corner, at=None):
        return self.pool.submit(self.simulate, name, benches, corner, at or {})

    def simulate(self, name, benches, corner, at):
        folder = OUT / name
        command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--samples", "0", "--out", str(folder), "-j", "1"]
        for key, value in at.items():
            command += ["--at", f"{key}={value:.9g}"]
        began = time.monotonic()
        done = subprocess.run(command, capture_output=True, text=True)
        seconds = time.monotonic() - began
        OUT.mkdir(parents=True, exist_ok=True)
        (OUT / f"{name}.log").write_text(done.stdout + done.stderr)
        with self.lock:
            self.log.append((" ".join(command), done.returncode, seconds))
        return folder, done

    def close(self):
        self.pool.shutdown(wait=True)


def run_folder(folder, bench):
    """The one run folder of a bench under a signoff sim output."""
    found = sorted(path for path in (folder / "spec" / bench).glob("*") if path.is_dir())
    if len(found) != 1:
        raise LinearityError(f"{folder}/spec/{bench}: {len(found)} run folders, not one")
    return found[0]


def figures_of(future, bench, names, log="post.log", judged=False):
    """Figures of a finished run. A bench with rows of the specification (judged) may exit 1 for a missed row, so
    only its figures count."""
    folder, done = future.result()
    if done.returncode != 0 and not judged:
        tail = " ".join((done.stdout + done.stderr).strip().splitlines()[-2:])
        raise LinearityError(f"signoff sim exited with {done.returncode} ({tail})")
    return read_figures(run_folder(folder, bench) / log, names)


def staircase_at(bench, name):
    reference, first, stride = STAIRCASES[(bench, name)]
    return {"reference": reference, "first": first, "stride": stride}


def elements(z, side):
    """Deck parameters that realise z at 6.75 GHz as a resistor and a series L or C."""
    ohms, kind, value = model.source_elements(z, CENTRE)
    inductive = kind == "L" and abs(z.imag) >= LEAST_OHMS
    return {f"{side}_ohms": ohms,
            f"{side}_henries": value if inductive else NEUTRAL_HENRIES,
            f"{side}_farads": value if kind == "C" else NEUTRAL_FARADS}


# Names in model.json
TWO_PORTS = ("input", "input_attenuate", *(f"gain_{name}" for name in RANGES), "driver")
SOURCES = ("gain", *(f"driver_{name}" for name in RANGES))


def load_model(path):
    """The S-matrices and source impedances of model.json, as complex numbers."""
    path = Path(path)
    if not path.is_file():
        raise LinearityError(f"{path}: no such file; the model bench did not write it")
    try:
        data = json.loads(path.read_text())
        s = {name: np.array([[complex(*entry) for entry in row] for row in data["s"][name]]) for name in TWO_PORTS}
        sources = {name: complex(*data["source_ohms"][name]) for name in SOURCES}
    except (ValueError, KeyError, TypeError) as error:
        raise LinearityError(f"{path}: garbled ({error!r})") from None
    if any(matrix.shape != (2, 2) for matrix in s.values()):
        raise LinearityError(f"{path}: an S-matrix is not 2 by 2")
    return s, sources


def two_port(s, block, name):
    """S-matrix of a block in range name: the input stage has its own with the attenuator on, the gain stage one a range."""
    if block == "input":
        return s["input_attenuate"] if name == "attenuate" else s["input"]
    return s[f"gain_{name}"] if block == "gain" else s["driver"]


def gain_source(s, sources, name):
    """Source impedance of the gain stage. model.json gives it with the attenuator off, so with it on it comes
    from the input stage's own two-port."""
    if name == "attenuate":
        return model.impedance(model.output_reflection(s["input_attenuate"], 0))
    return sources["gain"]


def block_terminations(s, sources, name):
    """Source and load impedance of each block in range name, from the blocks' S-matrices at 6.75 GHz."""
    gain, driver = two_port(s, "gain", name), two_port(s, "driver", name)
    return {
        "input": (complex(PORT_OHMS), model.impedance(model.cascade([gain, driver])[0, 0])),
        "gain": (gain_source(s, sources, name), model.impedance(driver[0, 0])),
        "driver": (sources[f"driver_{name}"], complex(PORT_OHMS)),
    }


def transducer_gain_db(s, z_source, z_load):
    """Transducer gain of a two-port between these terminations."""
    gamma_source, gamma_load = model.reflection(z_source), model.reflection(z_load)
    gamma_in = s[0, 0] + s[0, 1] * s[1, 0] * gamma_load / (1 - s[1, 1] * gamma_load)
    gain = (abs(s[1, 0]) ** 2 * (1 - abs(gamma_source) ** 2) * (1 - abs(gamma_load) ** 2)
            / (abs(1 - gamma_in * gamma_source) ** 2 * abs(1 - s[1, 1] * gamma_load) ** 2))
    return 10 * math.log10(gain)


def chain_gains(s, name):
    """Available gains of the input stage from 50 ohm and of the gain stage behind it."""
    first = two_port(s, "input", name)
    return [model.available_gain(first, 0), model.available_gain(two_port(s, "gain", name), model.output_reflection(first, 0))]


# CHARACTERISATION

CHAIN_FIGURES = ("idle_ma", "gain_db", "p1db_dbm", "recovery_db", "drift_db", "iip3_dbm", "iip3_next_dbm", "im3_slope")
BLOCK_FIGURES = ("idle_ma", "gain_db", "p1db_dbm", "recovery_db", "drift_db")
BLOCK_BENCHES = {"input": "linearity_input", "gain": "linearity_gain", "driver": "linearity_driver"}
BLOCK_PINS = {"input": ("attenuate",), "gain": ("range", "attenuate"), "driver": ()}


def range_at(name, pins=("range", "attenuate")):
    """Deck parameters of the named pins in range name. The attenuating range holds range high, so the decode must
    override it."""
    drives = {"range": ("high_gain", int(name != "low")), "attenuate": ("attenuating", int(name == "attenuate"))}
    return dict(drives[pin] for pin in pins)


def characterise(runs, corners=CORNERS):
    """Figures as {(corner, range): {...}}, and the reason for each missing one as {(corner, range, what): reason}."""
    models = {corner: runs.submit(f"model_{corner}", ["model"], corner) for corner in corners}
    startups = {corner: runs.submit(f"startup_{corner}", ["startup"], corner) for corner in corners}
    chains = {}
    for corner in corners:
        for name in RANGES:
            pair_first, pair_stride = PAIRS[name]
            chains[corner, name] = runs.submit(f"chain_{corner}_{name}", ["linearity"], corner, {
                **range_at(name), **staircase_at("chain", name), "pair_first": pair_first, "pair_stride": pair_stride})

    # BLOCKS, ONCE THE MODEL OF THEIR CORNER HAS RUN
    results = {(corner, name): {} for corner in corners for name in RANGES}
    failures, blocks = {}, {}
    for corner in corners:
        try:
            # The model prints its figures only once every simulation has run.
            printed = figures_of(models[corner], "model", [f"chain_gain_{name}_db" for name in RANGES],
                                 log="command.log", judged=True)
            s, sources = load_model(run_folder(models[corner].result()[0], "model") / "model.json")
        except LinearityError as error:
            for name in RANGES:
                failures[corner, name, "model"] = f"model bench: {error}"
            continue
        for name in RANGES:
            entry = results[corner, name]
            entry["s"], entry["terminations"] = s, block_terminations(s, sources, name)
            entry["ac_gain_db"] = printed[f"chain_gain_{name}_db"]
            for block, (z_source, z_load) in entry["terminations"].items():
                at = {**elements(z_source, "source"), **elements(z_load, "load"), **staircase_at(block, name)}
                at.update(range_at(name, BLOCK_PINS[block]))
                blocks[corner, name, block] = runs.submit(f"{block}_{corner}_{name}", [BLOCK_BENCHES[block]], corner, at)

    # CHAIN
    for corner in corners:
        try:
            startup = figures_of(startups[corner], "startup", ["supply_final_ma"], judged=True)["supply_final_ma"]
        except LinearityError as error:
            startup = None
            for name in RANGES:
                failures[corner, name, "chain"] = f"startup bench: {error}"
        for name in RANGES:
            entry = results[corner, name]
            entry["startup_ma"] = startup
            try:
                entry["chain"] = figures_of(chains[corner, name], "linearity", CHAIN_FIGURES)
            except LinearityError as error:
                failures[corner, name, "chain"] = str(error)
                continue
            idle = entry["chain"]["idle_ma"]
            if startup is not None and abs(idle / startup - 1) > IDLE_TOLERANCE:
                failures[corner, name, "chain"] = (f"the idle current from the operating point, {idle:.3f} mA, "
                                                   f"is not the startup bench's {startup:.3f} mA")

    # MODEL CASCADE
    for (corner, name), entry in results.items():
        if "s" not in entry:
            continue
        entry["blocks"] = {}
        for block in BLOCK_BENCHES:
            try:
                figures = figures_of(blocks[corner, name, block], BLOCK_BENCHES[block], BLOCK_FIGURES)
            except LinearityError as error:
                failures[corner, name, block] = str(error)
                continue
            z_source, z_load = entry["terminations"][block]
            matrix = two_port(entry["s"], block, name)
            entry["blocks"][block] = {**figures, "source_ohms": z_source, "load_ohms": z_load,
                                      "sparameter_gain_db": transducer_gain_db(matrix, z_source, z_load)}
        if len(entry["blocks"]) < len(BLOCK_BENCHES):
            failures[corner, name, "model"] = "a block gave no compression point"
            continue
        p1, p2, p3 = (10 ** (entry["blocks"][block]["p1db_dbm"] / 10) for block in BLOCK_BENCHES)
        g1, g2 = chain_gains(entry["s"], name)
        entry["model_p1db_dbm"] = 10 * math.log10(cascade_p1db(p1, g1, p2, g2, p3))
        entry["available_gains_db"] = (10 * math.log10(g1), 10 * math.log10(g2))
    return results, failures


# RECORD

def figure(results, failures, corner, name, key):
    """A figure of the record, or None where it is missing or its run failed a check."""
    entry = results[corner, name]
    if key == "p1db_model_dbm":
        return None if (corner, name, "model") in failures else entry.get("model_p1db_dbm")
    if (corner, name, "chain") in failures or "chain" not in entry:
        return None
    chain = entry["chain"]
    if key == "iip3_dbm" and not SLOPE_LIMITS[0] <= chain["im3_slope"] <= SLOPE_LIMITS[1]:
        return None
    return chain[key]


def corners_of(results):
    return list(dict.fromkeys(corner for corner, _ in results))


def rows(results, failures):
    """CSV rows (corner, range, figure, value, source) in the order of the record, None for a missing value."""
    sources = {"p1db_dbm": "extracted layout", "p1db_model_dbm": "model", "iip3_dbm": "extracted layout"}
    return [(corner, name, key, figure(results, failures, corner, name, key), source)
            for corner in corners_of(results) for name in RANGES for key, source in sources.items()]


def write_table(path, found, commit):
    text = io.StringIO()
    text.write(f"# Generated by make linearity on commit {commit}: transients on the extracted leaves, "
               "and a model cascade of the blocks' own compression points\n")
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(["corner", "range", "figure", "value", "unit", "source"])
    for corner, name, key, value, source in found:
        writer.writerow([corner, name, key, "missing" if value is None else f"{value:.2f}", "dBm", source])
    Path(path).write_text(text.getvalue())


def shown(value, digits=2, sign=False):
    return "missing" if value is None else f"{value:{'+' if sign else ''}.{digits}f}"


def write_record(path, results, failures, log, seconds, commit):
    lines = [
        f"Generated by `make linearity` (`umbar/linearity.py`) on commit {commit}. Edits are lost at the next run.",
        "",
        "# Linearity",
        "",
        "We measure the input 1 dB compression point (P1dB) of the whole amplifier in its three ranges, as available "
        "power from the 50 ohm source, with every transistor in transient on the leaves of `signoff/umbar.toml` "
        f"(each drawn leaf from its extraction), at {' and '.join(corners_of(results))}. The same transient gives a "
        "two-tone IIP3. A model of the compression is cascaded from each block's own P1dB, measured between the "
        "impedances that the block sees in the chain at 6.75 GHz.",
        "",
        "The range pins are driven as in the chain's S-parameter bench. The high range has range high and attenuate "
        "low, the low range has both low, and the attenuating range has attenuate high with range left high, so the "
        "decode must put the gain stage in its low steering.",
        "",
        f"The whole run took {seconds / 60:.1f} minutes with at most {WORKERS} ngspice processes at a time. "
        "It is not part of CI.",
        "",
        "## Results",
        "",
        "| Corner | Range | P1dB, chain (dBm) | P1dB, model cascade (dBm) | Model less chain (dB) | IIP3 (dBm) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners_of(results):
        for name in RANGES:
            chain, cascade, iip3 = (figure(results, failures, corner, name, key)
                                    for key in ("p1db_dbm", "p1db_model_dbm", "iip3_dbm"))
            error = None if chain is None or cascade is None else cascade - chain
            slope = results[corner, name].get("chain", {}).get("im3_slope")
            if iip3 is None and slope is not None and (corner, name, "chain") not in failures:
                iip3_text = f"rejected, IM3 slope {slope:.2f} dB/dB"
            else:
                iip3_text = shown(iip3)
            lines.append(f"| {corner} | {name} | {shown(chain)} | {shown(cascade)} | {shown(error, sign=True)} | {iip3_text} |")
    lines += ["", "Missing figures and failed runs:", ""]
    if failures:
        lines += [f"- {corner}, {name} range, {what}: {reason}" for (corner, name, what), reason in sorted(failures.items())]
    else:
        lines.append("- none")

    lines += [
        "", "## Chain runs", "",
        "Each chain run starts from the DC operating point, which is sound only if its idle supply current, "
        "taken from the transient before the first tone, agrees within 1 % with the final current of the "
        "`startup` bench, where the supply ramps and the start-up circuit brings the bias up. The gain is the "
        "transducer gain at the reference step, and the chain's S21 at 6.75 GHz from the model bench's AC "
        "analysis beside it checks the transient's time step. Recovery is the reference's gain after the staircase less its "
        "gain before. Drift is the largest change of the output between the two halves of any window up to "
        "compression, and a run whose drift exceeds 0.1 dB gives no figure. The IIP3 of the results comes from the lower two-tone level and the worse sideband, and "
        "stands only if that sideband's IM3 rises by 2.5 to 3.5 dB per dB of input up to the upper level.",
        "",
        "| Corner | Range | Idle (mA) | Startup (mA) | Gain (dB) | S21, AC (dB) | Recovery (dB) | Drift (dB) | IIP3, upper level (dBm) | IM3 slope (dB/dB) |",
        "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in corners_of(results):
        for name in RANGES:
            entry = results[corner, name]
            chain = entry.get("chain")
            startup, ac_gain = shown(entry.get("startup_ma"), 3), shown(entry.get("ac_gain_db"))
            if chain is None:
                lines.append(f"| {corner} | {name} | missing | {startup} | missing | {ac_gain} | missing | missing | missing | missing |")
                continue
            lines.append(f"| {corner} | {name} | {chain['idle_ma']:.3f} | {startup} | {chain['gain_db']:.2f} | {ac_gain} | "
                         f"{chain['recovery_db']:+.3f} | {chain['drift_db']:.3f} | {chain['iip3_next_dbm']:.2f} | "
                         f"{chain['im3_slope']:.2f} |")

    lines += [
        "", "## Block runs", "",
        "Each block is its wrapper in `benches/blocks.sp` with its own bias block. It is driven from its source "
        "impedance in the chain and loaded by the next stage's input impedance, both at 6.75 GHz from the "
        "S-matrices that the model bench writes (`model.json`), and each realised as a resistor with a series L "
        "or C. The block's gain in the transient is checked against the transducer gain that its S-matrix gives "
        "between the same terminations. The cascade takes the available gain of the input stage from 50 ohm "
        "(G1) and of the gain stage behind the input stage (G2). In the attenuating range the input stage is "
        "its two-port with the attenuator on (`input_attenuate`), and the gain stage's source impedance is taken "
        "from that two-port.",
        "",
        "| Corner | Range | Block | Source (ohm) | Load (ohm) | Gain, transient (dB) | Gain, S-matrix (dB) | P1dB (dBm) | Recovery (dB) |",
        "|---|---|---|---|---|---|---|---|---|"]
    for corner in corners_of(results):
        for name in RANGES:
            found = results[corner, name].get("blocks", {})
            for block in BLOCK_BENCHES:
                figures = found.get(block)
                if figures is None:
                    lines.append(f"| {corner} | {name} | {block} | missing | missing | missing | missing | missing | missing |")
                    continue
                source, load = figures["source_ohms"], figures["load_ohms"]
                lines.append(f"| {corner} | {name} | {block} | {source.real:.1f} {source.imag:+.1f}j | "
                             f"{load.real:.1f} {load.imag:+.1f}j | {figures['gain_db']:.2f} | "
                             f"{figures['sparameter_gain_db']:.2f} | {figures['p1db_dbm']:.2f} | {figures['recovery_db']:+.3f} |")
    lines += ["", "| Corner | Range | G1 (dB) | G2 (dB) |", "|---|---|---|---|"]
    for corner in corners_of(results):
        for name in RANGES:
            gains = results[corner, name].get("available_gains_db")
            lines.append(f"| {corner} | {name} | " + (" | ".join(f"{gain:.2f}" for gain in gains) if gains else "missing | missing") + " |")

    lines += [
        "", "## Method", "",
        "- Every chain run is one transient with trapezoidal integration and steps of at most 5 ps: 2 ns without "
        "a tone, two levels of two tones at 6.70 and 6.80 GHz (14 ns each, measured over the last 10 ns), then "
        "a staircase of a 6.75 GHz tone (6 ns a step, measured over the last 20 periods) from a reference step "
        "through eleven levels 2 dB apart and back to the reference. A block run is the staircase alone. The "
        "levels of each bench are in `umbar/linearity.py`.",
        "- Tones are taken on an even 1 ps grid made by cubic splines through the simulator's time points. On "
        "the raw points the linear interpolation of `tone_amplitude` lost up to 0.3 dB, and not equally at input "
        "and output. Points closer than 0.1 ps to the one before are left out, because ngspice writes bursts of "
        "them after a rejected step, with values that scatter enough to make a spline swing.",
        "- The P1dB is interpolated between the two steps around the 1 dB drop from the reference step's gain, "
        "linearly in dB of gain against input power in mW. The reference lies 10 dB or more below the first step.",
        "- The cascade is 1/P = 1/P1 + G1/P2 + G1 G2/P3, with the blocks' P1dB in mW, each at its own input.",
        "- The `model` and `startup` benches hold rows of the specification, so `signoff sim` may exit with 1 "
        "for a row missed at that corner. Their figures are used when they were printed.",
        "",
        "## Approximations",
        "",
        "- Steps are held to 5 ps. The transient's gain at the reference step lies below the AC S21 by what "
        "this leaves, and the P1dB and IIP3 lie high by a similar amount.",
        "- Each step lasts 6 ns. Bias shifts from rectification that are slower than that are not captured. "
        "The recovery columns show how much of them the staircase leaves behind.",
        "- The blocks' terminations are their chain impedances at 6.75 GHz only. The harmonics see the "
        "resistor and its series element, not the neighbouring stage.",
        "- Each block has a bias block of its own, so the blocks do not share the supply and bias lines as the "
        "chain's stages do.",
        "- The cascade formula adds the stages' compression as if it were in phase.",
        "- The IIP3 is extrapolated from one level, and the second level only qualifies it.",
        "",
        "## Commands",
        "",
        "In the order they ended:",
        "",
        "| Command | Exit code | Time (s) |",
        "|---|---|---|"]
    lines += [f"| `{command}` | {code} | {took:.0f} |" for command, code, took in log]
    Path(path).write_text("\n".join(lines) + "\n")


def commit_name():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout.strip()
    return (commit or "unknown") + (" with uncommitted changes" if dirty else "")


def main(argv):
    if argv[:1] == ["post"]:
        if len(argv) != 2 or argv[1] not in POSTS:
            print(f"usage: python -m umbar.linearity post {{{'|'.join(POSTS)}}}", file=sys.stderr)
            return 2
        return post(argv[1])
    if any(corner not in CORNERS for corner in argv):
        print(f"usage: python -m umbar.linearity [post chain|block] [{'|'.join(CORNERS)} ...]", file=sys.stderr)
        return 2
    corners = tuple(dict.fromkeys(argv)) or CORNERS
    began = time.monotonic()
    OUT.mkdir(parents=True, exist_ok=True)
    runs = Runs(WORKERS)
    try:
        results, failures = characterise(runs, corners)
    finally:
        runs.close()
    seconds = time.monotonic() - began
    commit = commit_name()
    found = rows(results, failures)
    write_table(TABLE, found, commit)
    write_record(RECORD, results, failures, runs.log, seconds, commit)
    missing = sum(value is None for _, _, _, value, _ in found)
    print(f"wrote {RECORD} and {TABLE} in {seconds / 60:.1f} minutes: {len(found) - missing} figures, {missing} missing")
    return 1 if missing or failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
