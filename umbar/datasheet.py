"""Writes doc/datasheet.md from its template, the signoff runs under build/signoff and the coil netlist."""

import argparse
import csv
import hashlib
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import coils, crossings, measure, model, post

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = Path("doc/datasheet.in.md")
OUTPUT = Path("doc/datasheet.md")
PLOTS = Path("doc/plots")
LINEARITY = Path("doc/linearity.csv")
LAYOUT_PICTURE = Path("doc/umbar_core.png")
COILS = Path("spice/umbar_coils.sp")
SP_DECK = Path("benches/sp.sp")
GROUND = Path("benches/ground.sp")
RUNS = Path("build/signoff")

TYPICAL = "tt"
CORE = "umbar_core"
PLOT_BYTES = 100_000
PLOT_SPAN = (2e9, 12e9)  # S-parameter view around the band
ENVELOPE_STEP = 20e-12
STABILITY_TICKS = (0.5, 1, 2, 5, 10, 20)  # GHz

RANGES = ("high", "low", "attenuate")
RANGE_NAMES = {"high": "high", "low": "low", "attenuate": "attenuating"}
RANGE_COLOURS = {"high": "C0", "low": "C1", "attenuate": "C2"}
NOISE_RANGES = ("high", "low")  # the two that the noise bench's post reads
STEP_ROW = "gain_step_attenuate"

# The model's detection SNR is checked against Albersheim's estimate at these.
DETECTION_PROBABILITY = 0.9
FALSE_ALARM_PROBABILITY = 1e-6

LINEARITY_COLUMNS = ["corner", "range", "figure", "value", "unit", "source"]
LINEARITY_FIGURES = {
    "p1db_dbm": "1 dB compression point",
    "p1db_model_dbm": "1 dB compression point, model",
    "iip3_dbm": "input third-order intercept",
}

COIL_ROLES = {
    "lgate": "gate coil (Lg)",
    "ldegen": "degeneration (Ls)",
    "lsecondary": "transformer secondary",
    "lprimary": "transformer primary",
    "xpeak_input": "shunt peaking of the input stage (Lp1)",
    "xpeak_gain": "shunt peaking of the gain stage (Lp2)",
}


class DatasheetError(Exception):
    """A file that the datasheet needs and that is missing or garbled."""


# PICKS

@dataclass
class Spread:
    least: float
    greatest: float
    mean: float
    sigma: float
    count: int


def margin(value, low=None, high=None):
    """Distance of value inside its limits, negative outside; the nearer bound counts for a window."""
    margins = []
    if low is not None:
        margins.append(value - low)
    if high is not None:
        margins.append(high - value)
    if not margins:
        raise DatasheetError("a row needs a lower or an upper limit to have a worst value")
    return min(margins)


def worst(entries, low=None, high=None):
    """The (where, value) with the least margin: least for a lower limit, greatest for an upper one."""
    if not entries:
        raise DatasheetError("no values to pick the worst from")
    return min(entries, key=lambda entry: margin(entry[1], low, high))


def typical(entries, corner=TYPICAL):
    """The value at the typical corner alone, or None where the row has none."""
    found = [value for where, value in entries if where == corner]
    if len(found) > 1:
        raise DatasheetError(f"the corner {corner} appears {len(found)} times")
    return found[0] if found else None


def spread(values):
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise DatasheetError(f"a spread needs at least two samples, not {len(values)}")
    return Spread(float(values.min()), float(values.max()), float(values.mean()), float(values.std(ddof=1)), len(values))


def sigma_margin(found, low=None, high=None):
    """Distance from the samples' mean to the nearer bound, in sigmas."""
    distance = margin(found.mean, low, high)
    if found.sigma == 0:
        return math.copysign(math.inf, distance)
    return distance / found.sigma


def is_sample(where):
    """signoff names a mismatch run "CORNER sample N"."""
    words = where.split()
    return len(words) == 3 and words[1] == "sample" and words[2].isdigit()


def albersheim_snr_db(detection, false_alarm, pulses=1):
    """Albersheim's estimate of the SNR that a detector of non-coherently summed pulses needs."""
    if not (0 < detection < 1 and 0 < false_alarm < 1):
        raise DatasheetError("detection and false-alarm probabilities lie between 0 and 1")
    a = math.log(0.62 / false_alarm)
    b = math.log(detection / (1 - detection))
    return -5 * math.log10(pulses) + (6.2 + 4.54 / math.sqrt(pulses + 0.44)) * math.log10(a + 0.12 * a * b + 1.7 * b)


# CONFIGURATIONS

def merge(into, data):
    for key, value in data.items():
        if isinstance(value, list) and isinstance(into.get(key), list):
            into[key] = into[key] + value
        elif isinstance(value, dict) and isinstance(into.get(key), dict):
            merge(into[key], value)
        else:
            into[key] = value


def read_toml(path, root=ROOT):
    try:
        return tomllib.loads((root / path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def included(data):
    files = data.get("include", [])
    return [files] if isinstance(files, str) else list(files)


def load_configuration(path, root=ROOT):
    """A configuration with its includes merged in; every row remembers the file that holds it."""
    data = read_toml(path, root)
    merged = {}
    for other in included(data):
        merge(merged, load_configuration(other, root))
    for row in data.get("spec", []):
        row["file"] = str(path)
    data.pop("include", None)
    merge(merged, data)
    return merged


@dataclass
class Configuration:
    path: str
    data: dict

    @property
    def name(self):
        return self.data.get("name", Path(self.path).stem)

    @property
    def kind(self):
        return self.data.get("kind", "")

    @property
    def cells(self):
        return list(self.data.get("library", {}).get("cells", []))

    @property
    def rows(self):
        return self.data.get("spec", [])

    @property
    def corners(self):
        return self.data.get("corner", [])

    def source(self, row):
        benches = {bench["name"]: bench for bench in self.data.get("bench", [])}
        if "command" in benches.get(row["figure"].split(".")[0], {}):
            return "model"
        if self.kind == "analog":
            return "core extraction" if CORE in self.cells else "extracted layout"
        drawn = {cell["name"] for cell in self.data.get("cell", []) if "layout" in cell}
        if "layout" in self.data.get("library", {}):
            drawn |= set(self.cells)
        return "extracted layout" if set(self.cells) <= drawn else "schematic"


def configurations(root=ROOT):
    """Every configuration under signoff/ that no other includes: kind models first, then the leaves, then the core."""
    paths = sorted(path.relative_to(root).as_posix() for path in (root / "signoff").glob("*.toml"))
    inside = {other for path in paths for other in included(read_toml(path, root))}
    found = [Configuration(path, load_configuration(path, root)) for path in paths if path not in inside]
    leaves = next((one.cells for one in found if one.kind == "models"), [])

    def order(configuration):
        cell = configuration.cells[0] if configuration.cells else ""
        return (configuration.kind != "models", leaves.index(cell) if cell in leaves else len(leaves), configuration.path)

    return sorted(found, key=order)


# RUNS

def read_values(path):
    """{row: [(where, value)]} from a spec/values.csv that signoff wrote."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: the header is not row,where,value,unit,...")
        values = {}
        for line, record in enumerate(reader, start=2):
            if None in record or any(record[name] in (None, "") for name in ("row", "where", "value")):
                raise DatasheetError(f"{path}, line {line}: a field is missing or extra")
            try:
                value = float(record["value"])
            except ValueError:
                raise DatasheetError(f"{path}, line {line}: {record['value']!r} is not a number") from None
            if math.isnan(value):
                raise DatasheetError(f"{path}, line {line}: the value is not a number")
            values.setdefault(record["row"], []).append((record["where"], value))
    return values


def read_statuses(path):
    """{about: status} from the spec/table.md that signoff wrote."""
    path = Path(path)
    if not path.is_file():
        return {}
    statuses = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: a row of the table has {len(cells)} columns, not 8")
        statuses[cells[0]] = cells[7]
    return statuses


def sha256(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


@dataclass
class Run:
    configuration: Configuration
    folder: Path
    report: dict | None = None
    values: dict | None = None
    statuses: dict = field(default_factory=dict)
    changed: list = field(default_factory=list)

    @property
    def present(self):
        return self.values is not None or self.report is not None

    def rows(self, name):
        return (self.values or {}).get(name, [])

    def bench(self, bench, where):
        return self.folder / "spec" / bench / where.replace(" ", "_").replace("=", "_")

    def describe(self, commit):
        # A run is only known by the digests of what it read, so a run whose sources
        # differ from the commit is not said to be of that commit.
        where = f"on sources that differ from commit {commit}" if self.changed else f"on the sources of commit {commit}"
        if self.report is not None:
            return f"signoff run of {self.configuration.path} {where}, verdict {self.report.get('verdict', 'not recorded')}"
        if self.values is not None:
            return f"signoff sim of {self.configuration.path} {where}, not a sign-off"
        return f"no run of {self.configuration.path}"


def load_run(configuration, folder, root=ROOT):
    run = Run(configuration, Path(folder))
    report = root / folder / "report.json"
    if report.is_file():
        try:
            run.report = json.loads(report.read_text())
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{folder}/report.json: {error}") from None
        if not isinstance(run.report, dict):
            raise DatasheetError(f"{folder}/report.json: not a report")
        # Built files are left out, because Magic stamps every GDS it writes with the time.
        for name, digest in run.report.get("inputs", {}).items():
            if name.startswith("build/"):
                continue
            path = (root / name).resolve()
            if not path.is_file() or sha256(path) != digest:
                run.changed.append(Path(name).as_posix().replace("benches/../", ""))
    values = root / folder / "spec/values.csv"
    if values.is_file():
        run.values = read_values(values)
        run.statuses = read_statuses(root / folder / "spec/table.md")
    elif run.report is not None and configuration.rows:
        run.values = {}
    return run


def commit(root=ROOT):
    def git(*words):
        done = subprocess.run(["git", *words], cwd=root, capture_output=True, text=True)
        if done.returncode:
            raise DatasheetError(f"git {' '.join(words)}: {done.stderr.strip()}")
        return done.stdout

    head = git("rev-parse", "--short", "HEAD").strip()
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines() if line.strip()]
    return head, changed


# FORMATTING

def number(value, digits=4):
    if value is None:
        return ""
    if math.isinf(value):
        return "infinite" if value > 0 else "-infinite"
    if value != 0 and abs(value) < 1e-3:
        return f"{value:.{digits - 2}e}"
    text = f"{value:#.{digits}g}"
    return text[:-1] if text.endswith(".") else text


def with_unit(value, unit, digits=4):
    text = number(value, digits)
    return f"{text} {unit}" if text and unit else text


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    return f"at most {high:g}{unit}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def escape(text):
    return text.replace("|", "\\|")


# ROWS

@dataclass
class Summary:
    row: dict
    source: str
    status: str
    typical: float | None = None
    worst: tuple | None = None
    spread: Spread | None = None
    sigmas: float | None = None


def summarise(row, entries, source, status):
    low, high = row.get("min"), row.get("max")
    if not entries:
        return Summary(row, source, status or "not run")
    summary = Summary(row, source, status or "not judged", typical(entries), worst(entries, low, high))
    samples = [value for where, value in entries if is_sample(where)]
    if len(samples) > 1:
        summary.spread = spread(samples)
        summary.sigmas = sigma_margin(summary.spread, low, high)
    return summary


def row_line(summary):
    row = summary.row
    unit = row.get("unit", "")
    about = escape(row.get("about", row["name"])) + f" (`{row['name']}`)"
    if row.get("stretch"):
        about += ", stretch"
    if summary.worst is None:
        found = "not run" if summary.status == "not run" else "no value"
        return [about, limit_text(row), found, "", "", "", "", summary.status, summary.source]
    samples, sigma = "", ""
    if summary.spread is not None:
        found = summary.spread
        samples = f"{found.count} from {number(found.least)} to {with_unit(found.greatest, unit)}"
        sigma = f"{with_unit(found.sigma, unit, 2)}, margin {number(summary.sigmas, 2)} sigma"
    return [about, limit_text(row), with_unit(summary.typical, unit), with_unit(summary.worst[1], unit),
            summary.worst[0], samples, sigma, summary.status, summary.source]


ROW_HEADER = ["Row", "Limit", "Typical", "Worst", "Where", "Samples", "Sigma", "Status", "Source"]


def rows_section(runs, commit_text):
    sections, missing = [], []
    for run in runs:
        configuration = run.configuration
        files = list(dict.fromkeys(row["file"] for row in configuration.rows))
        for path in files:
            rows = [row for row in configuration.rows if row["file"] == path]
            summaries = []
            for row in rows:
                status = run.statuses.get(row.get("about", ""), "")
                summaries.append(summarise(row, run.rows(row["name"]), configuration.source(row), status))
            missing += [f"{configuration.path}: {summary.row['name']}" for summary in summaries if summary.worst is None]
            if path == configuration.path:
                title = f"### Project rows of `{path}`"
            else:
                title = f"### Rows of the specification (`{path}`, included by `{configuration.path}`)"
            if run.present:
                made = f"From the {run.describe(commit_text)}."
            else:
                made = f"No run of `{configuration.path}` was found in `{run.folder}`, so these rows are not run."
            sections += [title, "", made, "",
                         table(ROW_HEADER, [row_line(summary) for summary in summaries]), ""]
    return "\n".join(sections).rstrip(), missing


def runs_section(runs, commit_text):
    lines = []
    for run in runs:
        line = f"- `{run.folder}`: {run.describe(commit_text)}."
        if not run.present:
            line += " Its rows are listed as not run."
        if run.changed:
            line += f" The files that differ: {', '.join(f'`{name}`' for name in sorted(set(run.changed)))}."
        lines.append(line)
    return "\n".join(lines)


# PLOTS

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.0})
    return plt


def save(figure, path, root=ROOT):
    target = root / path
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(target, dpi=100, metadata={"Software": None})
    pyplot().close(figure)
    size = target.stat().st_size
    if size > PLOT_BYTES:
        raise DatasheetError(f"{path}: {size} bytes, over {PLOT_BYTES}")


def need(path, root=ROOT):
    if not (root / path).is_file():
        raise DatasheetError(f"{path}: no such file")
    return root / path


def worst_corner(run, name):
    """The plain corner (no sample, no extra condition) with the least margin in a row, if not tt."""
    row = next((row for row in run.configuration.rows if row["name"] == name), None)
    names = {corner["name"] for corner in run.configuration.corners}
    entries = [(where, value) for where, value in run.rows(name) if where in names]
    if row is None or not entries:
        return None
    where, _ = worst(entries, row.get("min"), row.get("max"))
    return None if where == TYPICAL else where


def corners_for(run, name):
    found = [(TYPICAL, "-")]
    other = worst_corner(run, name)
    if other:
        found.append((other, "--"))
    return found


def view_text(corners, name):
    names = [corner for corner, _ in corners]
    if len(names) == 1:
        return f"at {names[0]}"
    return f"at {names[0]} (solid) and at {names[1]}, the worst corner of the row `{name}` (dashed)"


def sweeps(name):
    """The sp bench writes no WLAN sweep in the attenuating range."""
    return tuple(sweep for sweep in post.SWEEPS if not (name == "attenuate" and sweep == "wlan"))


def network(run, corner, name, root=ROOT):
    folder = run.bench("sp", corner)
    paths = [need(folder / f"sp_{name}_{sweep}.dat", root) for sweep in sweeps(name)]
    return measure.read_network(paths)


def shade_band(axes):
    axes.axvspan(post.BAND[0] / 1e9, post.BAND[1] / 1e9, color="0.9", zorder=0)


def plot_sparameters(run, path, root=ROOT):
    plt = pyplot()
    corners = corners_for(run, "s21_high")
    figure, axes = plt.subplots(1, 3, figsize=(9, 2.6))
    for corner, style in corners:
        for name in RANGES:
            found = network(run, corner, name, root)
            chosen = (found.f >= PLOT_SPAN[0]) & (found.f <= PLOT_SPAN[1])
            frequency = found.f[chosen] / 1e9
            for index, (row, column) in enumerate(((1, 0), (0, 0), (1, 1))):
                axes[index].plot(frequency, measure.db20(found.s[chosen, row, column]), style, color=RANGE_COLOURS[name],
                                 label=f"{RANGE_NAMES[name]}, {corner}")
    for index, title in enumerate(("S21", "S11", "S22")):
        shade_band(axes[index])
        axes[index].set_title(title)
        axes[index].set_xlabel("frequency (GHz)")
        axes[index].set_ylabel("dB")
    axes[0].legend(fontsize=6)
    save(figure, path, root)
    return corners


def plot_noise(run, path, root=ROOT):
    plt = pyplot()
    corners = corners_for(run, "nf_high")
    figure, axes = plt.subplots(figsize=(4.5, 2.6))
    for corner, style in corners:
        for name in NOISE_RANGES:
            found = measure.read_table(need(run.bench("noise", corner) / f"noise_{name}.dat", root), ["inoise_spectrum"])
            axes.plot(found["scale"] / 1e9, measure.noise_figure_db(found["inoise_spectrum"], post.SOURCE_OHMS), style,
                      color=RANGE_COLOURS[name], label=f"{RANGE_NAMES[name]}, {corner}")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("noise figure (dB)")
    axes.legend(fontsize=6)
    save(figure, path, root)
    return corners


def plot_stability(run, path, root=ROOT):
    plt = pyplot()
    corners = corners_for(run, "k_high")
    figure, axes = plt.subplots(1, 2, figsize=(9, 2.6))
    for corner, style in corners:
        for name in RANGES:
            found = network(run, corner, name, root)
            k, delta = measure.rollett(found)
            chosen = (found.f >= post.STABILITY[0]) & (found.f <= post.STABILITY[1])
            frequency = found.f[chosen] / 1e9
            axes[0].plot(frequency, k[chosen], style, color=RANGE_COLOURS[name], label=f"{RANGE_NAMES[name]}, {corner}")
            axes[1].plot(frequency, delta[chosen], style, color=RANGE_COLOURS[name])
    for one, title in zip(axes, ("Rollett k", "|delta|")):
        one.axhline(1, color="0.4", linewidth=0.8)
        one.set_xscale("log")
        one.set_xticks(STABILITY_TICKS, [f"{tick:g}" for tick in STABILITY_TICKS])
        one.set_title(title)
        one.set_xlabel("frequency (GHz)")
    axes[0].set_yscale("log")
    axes[0].legend(fontsize=6)
    save(figure, path, root)
    return corners


def plot_startup(run, path, root=ROOT):
    plt = pyplot()
    corners = corners_for(run, "startup")
    figure, axes = plt.subplots(figsize=(4.5, 2.6))
    for (corner, style), colour in zip(corners, ("C0", "C3")):
        found = measure.read_table(need(run.bench("startup", corner) / "startup.dat", root), ["supply_current", "supply_volts"])
        axes.plot(found["scale"] * 1e6, found["supply_current"] * 1e3, style, color=colour, label=corner)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("supply current (mA)")
    axes.legend(fontsize=6)
    save(figure, path, root)
    return corners


def range_changes(time, range_drive, attenuate_drive):
    """(first range, [(time, range entered)]) as the two drives select the range, by the decode of umbar.post."""
    selected = post.tone_ranges(np.asarray(range_drive), np.asarray(attenuate_drive))
    changes = np.nonzero(selected[1:] != selected[:-1])[0] + 1
    return str(selected[0]), [(float(time[index]), str(selected[index])) for index in changes]


def plot_toggle(run, path, root=ROOT):
    plt = pyplot()
    corners = corners_for(run, "toggle")
    figure, axes = plt.subplots(figsize=(9, 2.6))
    sequence = None
    for (corner, style), colour in zip(corners, ("C0", "C3")):
        found = measure.read_table(need(run.bench("tone", corner) / "tone.dat", root),
                                   ["source_volts", "output", "range_drive", "attenuate_drive"])
        time = found["scale"]
        centres, amplitudes = measure.envelope(time, found["output"], post.CENTRE, time[0], time[-1], ENVELOPE_STEP)
        axes.plot((centres - time[0]) * 1e9, amplitudes * 1e3, style, color=colour, label=corner)
        if sequence is None:
            first, changes = range_changes(time - time[0], found["range_drive"], found["attenuate_drive"])
            sequence = (first, changes, time[-1] - time[0])

    # RANGE MARKS
    first, changes, length = sequence
    starts = [0.0, *(moment for moment, _ in changes)]
    stops = [*(moment for moment, _ in changes), length]
    names = [first, *(name for _, name in changes)]
    top = axes.get_xaxis_transform()
    for moment, _ in changes:
        axes.axvline(moment * 1e9, color="0.4", linewidth=0.8, linestyle=":")
    for start, stop, name in zip(starts, stops, names):
        axes.text((start + stop) / 2 * 1e9, 0.97, RANGE_NAMES[name], transform=top, ha="center", va="top", fontsize=6)

    axes.set_xlabel("time after the tone starts (ns)")
    axes.set_ylabel("output amplitude (mV)")
    axes.legend(fontsize=6, loc="lower right")
    save(figure, path, root)
    return corners, first, changes


def changes_text(first, changes):
    if not changes:
        return f"The range stays {RANGE_NAMES[first]}"
    words = [f"to {RANGE_NAMES[name]} at {moment * 1e9:.1f} ns" for moment, name in changes]
    joined = words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]
    return f"The range starts {RANGE_NAMES[first]} and changes {joined}"


def plots_section(run, commit_text, root=ROOT):
    made = run.describe(commit_text)
    source = run.configuration.source({"figure": "sp.s21_high_min_db"})
    parts = []

    corners = plot_sparameters(run, PLOTS / "s_parameters.png", root)
    parts.append(("s_parameters.png", "S-parameters",
                  f"S21, S11 and S22 of the three ranges from {PLOT_SPAN[0] / 1e9:g} to {PLOT_SPAN[1] / 1e9:g} GHz, "
                  f"{view_text(corners, 's21_high')}, with the band shaded. Bench `sp`"))

    corners = plot_noise(run, PLOTS / "noise_figure.png", root)
    parts.append(("noise_figure.png", "Noise figure",
                  f"Noise figure of the {' and '.join(RANGE_NAMES[name] for name in NOISE_RANGES)} ranges over the band "
                  f"from .noise, {view_text(corners, 'nf_high')}. Bench `noise`"))

    corners = plot_stability(run, PLOTS / "stability.png", root)
    parts.append(("stability.png", "Stability",
                  f"Rollett k and |delta| of the three ranges from {post.STABILITY[0] / 1e9:g} to {post.STABILITY[1] / 1e9:g} GHz, "
                  f"{view_text(corners, 'k_high')}. Bench `sp`"))

    corners = plot_startup(run, PLOTS / "startup.png", root)
    parts.append(("startup.png", "Start-up",
                  f"Supply current through the supply ramp in high gain, {view_text(corners, 'startup')}. Bench `startup`"))

    corners, first, changes = plot_toggle(run, PLOTS / "toggle.png", root)
    parts.append(("toggle.png", "Range changes",
                  f"Envelope of the {post.CENTRE / 1e9:g} GHz output tone, one period wide, {view_text(corners, 'toggle')}. "
                  f"{changes_text(first, changes)}, as the `range` and `attenuate` drives select it (dotted). Bench `tone`"))

    lines = []
    for index, (name, alternative, caption) in enumerate(parts, start=1):
        lines += [f"![{alternative}](plots/{name})", "", f"*Figure {index}. {caption}, {source}, {made}.*", ""]
    return "\n".join(lines).rstrip()


# MODEL BENCH

MODEL_FIGURES = ("gain_{}_db", "chain_gain_{}_db", "nf_{}_db", "chain_nf_{}_db", "floor_{}_dbm", "sensitivity_{}_dbm")


def sensitivity_section(run, root=ROOT):
    lines = []
    for corner in [corner["name"] for corner in run.configuration.corners]:
        log = run.bench("model", corner) / "command.log"
        if not (root / log).is_file():
            if corner == TYPICAL:
                raise DatasheetError(f"{log}: no such file")
            continue
        figures = crossings.figures(root / log)
        for name in RANGES:
            names = [figure.format(name) for figure in MODEL_FIGURES]
            absent = [figure for figure in names if figure not in figures]
            if absent:
                raise DatasheetError(f"{log}: no {', '.join(absent)}")
            lines.append([corner, RANGE_NAMES[name], *(f"{figures[figure]:.2f}" for figure in names)])
    return table(["Corner", "Range", "Gain, model (dB)", "Gain, chain .sp (dB)", "Noise figure, model (dB)",
                  "Noise figure, chain .noise (dB)", "Noise floor (dBm)", "Sensitivity (dBm)"], lines)


# LINEARITY

def read_linearity(path):
    """(note, rows) of the linearity record, or None where it has not been written."""
    path = Path(path)
    if not path.is_file():
        return None
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#"):
        raise DatasheetError(f"{path}: the first line is not a # comment")
    reader = csv.reader(lines[1:])
    header = next(reader, None)
    if header != LINEARITY_COLUMNS:
        raise DatasheetError(f"{path}: the header is {header}, not {','.join(LINEARITY_COLUMNS)}")
    rows = []
    for line, record in enumerate(reader, start=3):
        if not record:
            continue
        if len(record) != len(LINEARITY_COLUMNS):
            raise DatasheetError(f"{path}, line {line}: {len(record)} fields, not {len(LINEARITY_COLUMNS)}")
        entry = dict(zip(LINEARITY_COLUMNS, record))
        if entry["figure"] not in LINEARITY_FIGURES:
            raise DatasheetError(f"{path}, line {line}: unknown figure {entry['figure']!r}")
        if entry["range"] not in RANGES:
            raise DatasheetError(f"{path}, line {line}: unknown range {entry['range']!r}")
        if entry["value"] == "missing":
            entry["value"] = None
            rows.append(entry)
            continue
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            raise DatasheetError(f"{path}, line {line}: {entry['value']!r} is not a number") from None
        if not math.isfinite(entry["value"]):
            raise DatasheetError(f"{path}, line {line}: the value is not finite")
        rows.append(entry)
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return lines[0].lstrip("#").strip(), rows


def absent_ranges(rows):
    held = {row["range"] for row in rows}
    return [name for name in RANGES if name not in held]


def linearity_section(root=ROOT):
    found = read_linearity(root / LINEARITY)
    if found is None:
        return (f"The linearity record is missing: `{LINEARITY}` has not been written. "
                "It is made by `make linearity`, outside CI, and no linearity figure is given here.")
    note, rows = found
    lines = [[row["corner"], RANGE_NAMES[row["range"]], f"{LINEARITY_FIGURES[row['figure']]} (`{row['figure']}`)",
              "missing (see `doc/linearity.md`)" if row["value"] is None else with_unit(row["value"], row["unit"]),
              row["source"]] for row in rows]
    parts = [f"From `{LINEARITY}`, written by `make linearity` outside CI. Its own note: {note}", "",
             table(["Corner", "Range", "Figure", "Value", "Source"], lines)]
    absent = absent_ranges(rows)
    if absent:
        names = " and ".join(RANGE_NAMES[name] for name in absent)
        parts += ["", f"The record holds no figure of the {names} range{'s' if len(absent) > 1 else ''}, "
                      "so none is given here."]
    return "\n".join(parts)


# AREA

def areas_section(runs, root=ROOT):
    lines, missing = [], []
    for run in runs:
        if run.configuration.kind != "analog":
            continue
        for cell in run.configuration.cells:
            if run.report is None:
                lines.append([f"`{cell}`", "not run", f"no run of `{run.configuration.path}` in `{run.folder}`"])
                missing.append(f"{cell}.area_um2")
                continue
            value = run.report.get("figures", {}).get(f"{cell}.area_um2")
            if not isinstance(value, (int, float)):
                raise DatasheetError(f"{run.folder}/report.json: no figure {cell}.area_um2")
            lines.append([f"`{cell}`", f"{value:,.0f} um2", f"`{run.configuration.path}`"])
    return table(["Cell", "Area", "Run"], lines), missing


# COILS

def subcircuit(text, name, path):
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not found:
        raise DatasheetError(f"{path}: no .subckt {name}")
    lines = [re.sub(r"\s[$;].*", "", line).split() for line in found[2].split("\n")]
    return found[1].split(), [words for words in lines if words and not words[0].startswith("*")]


def peak_coil(text, name, path):
    """(inductance, series ohms) of a shunt-peaking coil subcircuit, through umbar_peak."""
    _, lines = subcircuit(text, name, path)
    instance = next((words for words in lines if words[0].lower().startswith("x")), None)
    if instance is None or len(instance) < 4:
        raise DatasheetError(f"{path}: {name} holds no coil instance")
    parameters = dict(word.lower().split("=", 1) for word in instance[4:] if "=" in word)
    ports, body = subcircuit(text, instance[3], path)
    defaults = dict(word.lower().split("=", 1) for word in ports if "=" in word)
    values = {key: coils.number(value, {}) for key, value in {**defaults, **parameters}.items()}
    inductance = next((coils.number(words[3], values) for words in body if words[0].lower().startswith("l")), None)
    ohms = next((coils.number(words[3], values) for words in body if words[0].lower().startswith("r")), None)
    if inductance is None or ohms is None:
        raise DatasheetError(f"{path}: {instance[3]} is not an L with a series R")
    return inductance, ohms


def coil_rows(path, root=ROOT):
    """[(element, role, from, to, henries, ohms)] of umbar_coils, each coil with its series resistor."""
    text = need(path, root).read_text()
    try:
        _, elements, _ = coils.read(root / path)
    except coils.CoilError as error:
        raise DatasheetError(str(error)) from None
    rows = []
    for name, ((start, middle), henries) in elements.items():
        if not name.startswith("l"):
            continue
        series = [(nodes, ohms) for other, (nodes, ohms) in elements.items() if other.startswith("r") and middle in nodes]
        if len(series) != 1:
            raise DatasheetError(f"{path}: {name} has {len(series)} series resistors, not one")
        nodes, ohms = series[0]
        rows.append((name, start, nodes[1] if nodes[0] == middle else nodes[0], henries, ohms))
    _, lines = subcircuit(text, "umbar_coils", path)
    for words in lines:
        if words[0].lower().startswith("x") and len(words) == 4 and words[3].lower().startswith("umbar_peak"):
            rows.append((words[0].lower(), words[1].lower(), words[2].lower(), *peak_coil(text, words[3], path)))
    return rows


def coils_section(root=ROOT):
    lines = []
    for name, start, end, henries, ohms in coil_rows(COILS, root):
        quality = 2 * math.pi * post.CENTRE * henries / ohms
        lines.append([f"`{name}`", COIL_ROLES.get(name, name), f"`{start}` to `{end}`", f"{henries * 1e9:.3g} nH",
                      f"{ohms:.3g} ohm", f"{quality:.1f}"])
    return table(["Element", "Coil", "Between", "Inductance", "Series R", f"Q at {post.CENTRE / 1e9:g} GHz"], lines)


# PINS

def pin_states():
    """The four states of attenuate and range with the range each selects, by the decode that the benches check."""
    range_levels = np.array([1.0, 0.0, 1.0, 0.0])
    attenuate_levels = np.array([0.0, 0.0, 1.0, 1.0])
    selected = post.tone_ranges(range_levels, attenuate_levels)
    level = {0.0: "low", 1.0: "high"}
    return [(level[attenuate], level[range_level], str(name))
            for attenuate, range_level, name in zip(attenuate_levels, range_levels, selected)]


def pin_table():
    return table(["`attenuate`", "`range`", "Range"],
                 [[attenuate, range_level, RANGE_NAMES[name]] for attenuate, range_level, name in pin_states()])


def step_text(run):
    row = next((row for row in run.configuration.rows if row["name"] == STEP_ROW), None)
    if row is None:
        raise DatasheetError(f"{run.configuration.path}: no row {STEP_ROW}")
    text = f"{limit_text(row)} under the low range (row `{STEP_ROW}`)"
    value = typical(run.rows(STEP_ROW))
    if value is not None:
        text += f", {with_unit(value, row.get('unit', ''))} at {TYPICAL} in the run below"
    return text


# CONDITIONS

def deck_value(path, pattern, root=ROOT):
    text = need(path, root).read_text()
    found = re.search(pattern, text, re.I | re.M)
    if not found:
        raise DatasheetError(f"{path}: no match for {pattern}")
    return coils.number(found[1], {})


def bond_ohms(root=ROOT):
    """The series resistance of every bond in the package model, which the datasheet states once."""
    found = re.findall(r"^R(?:vss|vdd)\w*\s+\S+\s+\S+\s+(\S+)", need(GROUND, root).read_text(), re.I | re.M)
    if not found:
        raise DatasheetError(f"{GROUND}: no bond resistor")
    values = {coils.number(value, {}) for value in found}
    if len(values) != 1:
        raise DatasheetError(f"{GROUND}: the bonds have different resistances {sorted(values)}")
    return values.pop()


def conditions(configuration, root=ROOT):
    corners = configuration.corners
    if not any(corner["name"] == TYPICAL for corner in corners):
        raise DatasheetError(f"{configuration.path}: no corner {TYPICAL}")
    supplies = [corner["vdd"] for corner in corners]
    temperatures = [corner["temp"] for corner in corners]
    nominal = next(corner for corner in corners if corner["name"] == TYPICAL)
    patterns = {
        "source_ohms": (SP_DECK, r"^Vport1\s.*\bz0\s+(\S+)", 1),
        "load_ohms": (SP_DECK, r"^Vport2\s.*\bz0\s+(\S+)", 1),
        "pad_ff": (SP_DECK, r"^Cpad\s+\S+\s+\S+\s+(\S+)", 1e15),
        "load_ff": (SP_DECK, r"^Cload\s+\S+\s+\S+\s+(\S+)", 1e15),
        "bond_nh": (GROUND, r"^\.param\s+ground_inductance\s*=\s*(\S+)", 1e9),
        "supply_nh": (GROUND, r"^\.param\s.*\bsupply_inductance\s*=\s*(\S+)", 1e9),
        "board_ohms": (GROUND, r"^Rboard\s+\S+\s+\S+\s+(\S+)", 1),
    }
    values = {name: f"{deck_value(path, pattern, root) * scale:g}" for name, (path, pattern, scale) in patterns.items()}
    values["bond_ohms"] = f"{bond_ohms(root):g}"
    values.update({"vdd_typical": f"{nominal['vdd']:g}", "vdd_min": f"{min(supplies):g}", "vdd_max": f"{max(supplies):g}",
                   "temp_min": f"{min(temperatures):g}", "temp_max": f"{max(temperatures):g}"})
    rows = [[f"`{corner['name']}`", corner.get("process", ""), f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
             corner.get("res", "typical"), corner.get("cap", "typical")] for corner in corners]
    values["corners"] = table(["Corner", "Devices", "Supply", "Temperature", "Resistors", "Capacitors"], rows)
    return values


# TEMPLATE

def fill(template, values):
    names = set(re.findall(r"\{\{(\w+)\}\}", template))
    if names - values.keys():
        raise DatasheetError(f"{TEMPLATE}: no value for {', '.join(sorted(names - values.keys()))}")
    if values.keys() - names:
        raise DatasheetError(f"{TEMPLATE}: no place for {', '.join(sorted(values.keys() - names))}")
    return re.sub(r"\{\{(\w+)\}\}", lambda found: values[found[1]], template)


def generate(folders, root=ROOT):
    """The datasheet's text and the list of what it reports as missing; the plots are written on the way."""
    template = need(TEMPLATE, root).read_text()
    need(LAYOUT_PICTURE, root)

    found = configurations(root)
    models = [configuration for configuration in found if configuration.kind == "models"]
    if len(models) != 1:
        raise DatasheetError(f"signoff/: {len(models)} configurations of kind models, not one")
    runs = [load_run(configuration, folders.get(configuration.name, RUNS / configuration.name), root)
            for configuration in found]
    main_run = runs[found.index(models[0])]
    if main_run.values is None:
        raise DatasheetError(f"{main_run.folder}/spec/values.csv: no such file")

    snr = albersheim_snr_db(DETECTION_PROBABILITY, FALSE_ALARM_PROBABILITY)
    if abs(snr - model.DETECTION_SNR_DB) > 0.05:
        raise DatasheetError(f"umbar/model.py: a detection SNR of {model.DETECTION_SNR_DB} dB, "
                             f"against {snr:.2f} dB by Albersheim's estimate")
    transformer = coils.check(root / COILS)
    commit_text, changed = commit(root)
    state = f" The tree had uncommitted changes in {', '.join(f'`{name}`' for name in changed)}." if changed else ""

    rows, missing = rows_section(runs, commit_text)
    areas, missing_areas = areas_section(runs, root)
    linearity = linearity_section(root)
    record = read_linearity(root / LINEARITY)
    if record is None:
        missing.append(str(LINEARITY))
    else:
        missing += [f"{LINEARITY}: range {name}" for name in absent_ranges(record[1])]
    sources = ", ".join(f"`{run.folder}`" for run in runs if run.present)
    values = {
        "generated": (f"*Generated by `make datasheet` (`umbar/datasheet.py`) from `{TEMPLATE}` on commit {commit_text}, "
                      f"with the runs in {sources}.{state} Edit the template, not this file.*"),
        "band": f"{post.BAND[0] / 1e9:.1f} to {post.BAND[1] / 1e9:.1f} GHz",
        "centre": f"{post.CENTRE / 1e9:g} GHz",
        "pin_states": pin_table(),
        "attenuate_step": step_text(main_run),
        "runs": runs_section(runs, commit_text),
        "rows": rows,
        "plots": plots_section(main_run, commit_text, root),
        "sensitivity": sensitivity_section(main_run, root),
        "kt0": f"{model.KT0_DBM_HZ:.1f}",
        "bandwidth": f"{model.BANDWIDTH_HZ / 1e9:g} GHz",
        "detection_snr": f"{model.DETECTION_SNR_DB:g}",
        "detection_probability": f"{DETECTION_PROBABILITY:g}",
        "false_alarm_probability": re.sub(r"e([-+])0*(\d)", r"e\1\2", f"{FALSE_ALARM_PROBABILITY:g}"),
        "linearity": linearity,
        "areas": areas,
        "coils": coils_section(root),
        "transformer_k": f"{transformer['k']:g}",
        "transformer_n": f"{transformer['n']:.3g}",
        "transformer_k_over_n": f"{transformer['k_over_n']:.3g}",
        "transformer_limit": f"{coils.LIMIT:g}",
        "boost_limit": f"{1 / (1 - coils.LIMIT):g}",
        **conditions(models[0], root),
    }
    return fill(template, values), missing + missing_areas


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m umbar.datasheet")
    parser.add_argument("--run", action="append", default=[], metavar="NAME=FOLDER",
                        help=f"take the run of configuration NAME from FOLDER in place of {RUNS}/NAME")
    arguments = parser.parse_args(argv)
    folders = {}
    for item in arguments.run:
        name, _, folder = item.partition("=")
        if not name or not folder:
            parser.error(f"--run {item}: expected NAME=FOLDER")
        folders[name] = Path(folder)
    try:
        text, missing = generate(folders)
    except (DatasheetError, measure.MeasureError, coils.CoilError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    (ROOT / OUTPUT).write_text(text)
    print(f"wrote {OUTPUT} and its plots under {PLOTS}")
    for item in missing:
        print(f"missing, written as such: {item}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
