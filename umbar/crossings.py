"""Runs the shortest benches at the lock's corners and at the crossings outside them, and writes doc/crossings.md."""

import re
import subprocess
import sys
from pathlib import Path

CONFIG = "benches/crossings.toml"
BENCHES = ("sp", "noise", "startup")
OUTPUT = Path("doc/crossings.md")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")

# name, what it crosses
CROSSINGS = (
    ("tt", "tt, 1.2 V, 27 C (a corner of the lock)"),
    ("slow_hot", "ss, wcs passives, 85 C, 1.08 V (a corner of the lock)"),
    ("slow_cold", "ss, wcs passives, -40 C, 1.08 V (slow and cold, a corner of the lock)"),
    ("fast_cold", "ff, bcs passives, -40 C, 1.32 V (a corner of the lock)"),
    ("fast_hot_low", "ff, bcs passives, 85 C, 1.08 V (fast and hot at low supply)"),
    ("fast_hot_high", "ff, bcs passives, 85 C, 1.32 V (fast and hot at high supply)"),
    ("slow_bcs_cold", "ss, bcs passives, -40 C, 1.08 V (passives against transistors)"),
    ("slow_bcs_hot", "ss, bcs passives, 85 C, 1.08 V (passives against transistors)"),
    ("fast_wcs_hot_low", "ff, wcs passives, 85 C, 1.08 V (passives against transistors)"),
    ("fast_wcs_hot_high", "ff, wcs passives, 85 C, 1.32 V (passives against transistors)"),
    ("tt_ground_double", "tt, 1.2 V, 27 C, with 0.2 nH on every ground pin"),
)


def figures(path):
    """The "name = value" lines of a post or ngspice log; empty if the file is missing."""
    if not path.is_file():
        return {}
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


def simulate(name, benches, folder, cores, schematic):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", name, "--samples", "0", "--out", str(folder), "-j", str(cores)]
    if schematic:
        command.append("--schematic")
    result = subprocess.run(command, capture_output=True, text=True)
    (folder.parent / f"{folder.name}.log").write_text(result.stdout + result.stderr)
    return command, result


def run(name, cores):
    folder = Path("build/crossings") / name
    command, result = simulate(name, BENCHES, folder, cores, schematic=False)
    # The extraction renumbers devices, so the saturation margins come from the schematic.
    op_folder = Path("build/crossings") / f"{name}_op"
    op_command, op_result = simulate(name, ("op",), op_folder, cores, schematic=True)
    section = [f"## {name}", ""]
    section.append(f"`{' '.join(command)}` exited with {result.returncode}, and `{' '.join(op_command)}` with {op_result.returncode}.")
    section.append("")
    rows = ["| Bench | Figure | Value |", "|---|---|---|"]
    missing = []
    logs = [(bench, folder / "spec" / bench / name / "post.log") for bench in BENCHES]
    logs.append(("op", op_folder / "spec" / "op" / name / "run.log"))
    for bench, log in logs:
        values = figures(log)
        if not values:
            missing.append(bench)
        rows += [f"| {bench} | {figure} | {value:.4g} |" for figure, value in values.items()]
    section += rows + [""]
    if missing:
        section.append(f"No figures from {', '.join(missing)}: the run failed there. Its last lines:")
        for failed in (result, op_result):
            section += ["", "```", *failed.stdout.strip().splitlines()[-8:], *failed.stderr.strip().splitlines()[-8:], "```"]
        section.append("")
    table = folder / "spec" / "table.md"
    if table.is_file():
        section += ["Rows of the lock and of the project at this crossing, as signoff judged them:", "",
                    table.read_text().strip(), ""]
    else:
        section += ["signoff wrote no table of rows for this crossing.", ""]
    return section, result.returncode, not missing


def main(argv):
    cores = int(argv[0]) if argv else 4
    Path("build/crossings").mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout.strip()
    lines = ["# Crossings", "",
             f"Written by `make crossings` (`umbar/crossings.py`) on commit {commit or 'unknown'}"
             + (" with uncommitted changes" if dirty else "") + ".",
             "Each crossing runs the `sp`, `noise` and `startup` benches once on the netlists that `signoff/umbar.toml` lists,",
             "which are the extraction of every drawn leaf, with the ground model of the benches.",
             "The `op` bench runs on the schematic, because the extraction renumbers the devices that it probes.",
             "It gives each RF device's drain-source voltage over the model's saturation voltage (margin, mV), in both ranges.",
             "signoff sim exits with 1 where a row is missed, including a row that the specification sets at typical only (power).",
             "", "| Crossing | Conditions | Every bench gave figures | signoff sim exit |", "|---|---|---|---|"]
    sections, failures = [], 0
    for name, conditions in CROSSINGS:
        section, code, complete = run(name, cores)
        failures += not complete
        lines.append(f"| {name} | {conditions} | {'yes' if complete else 'no'} | {code} |")
        sections += section
    OUTPUT.write_text("\n".join(lines + [""] + sections).rstrip() + "\n")
    print(f"wrote {OUTPUT}: {len(CROSSINGS)} crossings, {failures} without figures from every bench")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
