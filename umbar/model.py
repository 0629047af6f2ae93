"""The UMBAR model: block two-ports and noise factors at 6.75 GHz, cascaded and compared with the whole chain."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import skrf

from . import measure

ROOT = Path(__file__).resolve().parent.parent
CENTRE = 6.75e9
Z0 = 50.0
RANGES = ("high", "low", "attenuate")

# Pin drives of each range, as the benches' parameters. Every deck starts in
# the high range. The attenuating range keeps range high, so that the gain
# stage's decode must override it.
DRIVES = {
    "high": {"high_gain": 1, "attenuating": 0},
    "low": {"high_gain": 0, "attenuating": 0},
    "attenuate": {"high_gain": 1, "attenuating": 1},
}

# The input block has no range pin, so the low range reuses its high state.
INPUT_STATE = {"high": "high", "low": "high", "attenuate": "attenuate"}
INPUT_STATES = ("high", "attenuate")

# Sensitivity: kT0 in 1 Hz, the 6.0 to 7.5 GHz channel, and the SNR that a
# single-pulse detector needs for a detection probability of 0.9 at a false-alarm
# probability of 1e-6 (Albersheim's estimate).
KT0_DBM_HZ = 10 * math.log10(measure.BOLTZMANN * measure.REFERENCE_KELVIN / 1e-3)
BANDWIDTH_HZ = 1.5e9
DETECTION_SNR_DB = 13.1


class ModelError(Exception):
    """A simulation that failed, or a result that the model cannot use."""


# TWO-PORT ALGEBRA

def reflection(impedance, z0=Z0):
    return (impedance - z0) / (impedance + z0)


def impedance(gamma, z0=Z0):
    return z0 * (1 + gamma) / (1 - gamma)


def output_reflection(s, gamma_source):
    """Reflection at port 2 of a two-port whose port 1 sees gamma_source."""
    return s[1, 1] + s[0, 1] * s[1, 0] * gamma_source / (1 - s[0, 0] * gamma_source)


def available_gain(s, gamma_source):
    """Available power at port 2 over available power of the source."""
    gamma_out = output_reflection(s, gamma_source)
    if abs(gamma_out) >= 1:
        raise ModelError(f"the output reflection {abs(gamma_out):.3f} leaves no available gain")
    return (abs(s[1, 0]) ** 2 * (1 - abs(gamma_source) ** 2)
            / (abs(1 - s[0, 0] * gamma_source) ** 2 * (1 - abs(gamma_out) ** 2)))


def friis(factors, gains):
    """Noise factor of a chain from each stage's factor and available gain, the last gain unused."""
    if len(factors) != len(gains) or not factors:
        raise ModelError("Friis' formula needs one gain for every noise factor")
    total, ahead = 0.0, 1.0
    for index, (factor, gain) in enumerate(zip(factors, gains)):
        if factor < 1 or gain <= 0:
            raise ModelError(f"stage {index + 1} has a noise factor of {factor:g} and a gain of {gain:g}")
        total += factor if index == 0 else (factor - 1) / ahead
        ahead *= gain
    return total


def cascade(matrices, z0=Z0):
    """S-matrix of two-ports in a row, every one referred to z0, through scikit-rf."""
    networks = [skrf.Network(frequency=skrf.Frequency.from_f([CENTRE], unit="Hz"), s=np.asarray(s)[None], z0=z0)
                for s in matrices]
    whole = networks[0]
    for network in networks[1:]:
        whole = whole ** network
    return whole.s[0]


def source_elements(z, frequency=CENTRE):
    """A resistor with a series inductor or capacitor that presents z at one frequency.

    Returns (ohms, "L" or "C", henries or farads).
    """
    if z.real <= 0:
        raise ModelError(f"a source impedance of {z:.4g} ohm has no resistive part")
    omega = 2 * math.pi * frequency
    if z.imag >= 0:
        return z.real, "L", max(z.imag, 1e-6) / omega
    return z.real, "C", 1 / (omega * -z.imag)


def noise_floor_dbm(noise_figure_db, bandwidth=BANDWIDTH_HZ):
    return KT0_DBM_HZ + noise_figure_db + 10 * math.log10(bandwidth)


def worst_error(model, chain):
    """The larger absolute difference over the ranges, from {range: dB} of each."""
    if set(model) != set(chain) or not model:
        raise ModelError(f"the model has ranges {sorted(model)} and the chain {sorted(chain)}")
    return max(abs(model[name] - chain[name]) for name in model)


# DECKS

def bench_circuit(path):
    """A bench deck's circuit: no title, includes, control section or .end."""
    lines, control = [], False
    for line in Path(path).read_text().splitlines()[1:]:
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        elif word.startswith(".endc"):
            control = False
        elif not control and not word.startswith((".include", ".end")):
            lines.append(line)
    return "\n".join(lines)


def own_text(path):
    """A netlist of ours without its includes, whose cells come from the run's netlist."""
    return "\n".join(line for line in Path(path).read_text().splitlines() if not line.strip().lower().startswith(".include"))


def corner_preamble(header, netlist):
    """The corner's models and the run's cells, with our own netlists above them and the block wrappers."""
    for path in (header, netlist):
        if not Path(path).is_file():
            raise ModelError(f"{path}: no such file")
    return "\n".join([
        f".include {header}", f".include {netlist}",
        own_text(ROOT / "spice/umbar_coils.sp"), own_text(ROOT / "spice/umbar_core.sp"), own_text(ROOT / "spice/umbar_esd.sp"),
        own_text(ROOT / "spice/umbar.sp"),
        f".include {ROOT / 'benches/ground.sp'}", f".include {ROOT / 'benches/blocks.sp'}"])


class Run:
    """Writes and runs decks in one folder, each with the same preamble of models and subcircuits."""

    ERRORS = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such vector|"
                        r"unable to open|is not a valid|undefined parameter|too (few|many) parameters|cannot compute",
                        re.I | re.M)

    def __init__(self, folder, preamble):
        self.folder = Path(folder)
        self.preamble = preamble

    def simulate(self, name, circuit, control):
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"* UMBAR model, {name}\n{self.preamble}\n{circuit}\n.control\nset wr_singlescale\nset wr_vecnames\n"
                        f"{control}\n.endc\n.end\n")
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        except OSError as error:
            raise ModelError(f"{name}: ngspice did not run ({error})") from None
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        found = self.ERRORS.search(log)
        if done.returncode != 0 or found:
            raise ModelError(f"{name}: ngspice failed (exit {done.returncode}{', ' + found[0].strip() if found else ''}); see {name}.log")

    def record(self, blocks):
        """Writes the block figures to model.json, complex numbers as [real, imaginary]."""
        def plain(value):
            if isinstance(value, dict):
                return {key: plain(item) for key, item in value.items()}
            if isinstance(value, np.ndarray):
                return [plain(item) for item in value]
            if isinstance(value, (complex, np.complexfloating)):
                return [float(value.real), float(value.imag)]
            return float(value)
        (self.folder / "model.json").write_text(json.dumps(plain(blocks), indent=1) + "\n")

    def network(self, name):
        return measure.read_network([self.folder / f"{name}.dat"]).s[0]

    def noise_factor(self, name, source_ohms):
        table = measure.read_table(self.folder / f"{name}.dat", ["inoise_spectrum"])
        return 10 ** (measure.noise_figure_db(table["inoise_spectrum"], source_ohms)[0] / 10)


SUPPLY = """Vsupply supply 0 {vdd}
.param high_gain=1 attenuating=0
Vrange drive 0 {high_gain*vdd}
Rrange drive range 1k
Vattenuate attenuate_drive 0 {attenuating*vdd}
Rattenuate attenuate_drive attenuate 1k"""

# The port's own 50 ohm would pull a biased output node to ground, so every
# block output is reached through an ideal bias tee.
SP_PORTS = """Vport1 in 0 dc 0 ac 1 portnum 1 z0 50
Cbias_tee out port 1u
Vport2 port 0 dc 0 ac 0 portnum 2 z0 50"""

BLOCKS = {
    "input": "Xblock in out attenuate supply block_input",
    "gain": "Xblock in out range attenuate supply block_gain",
    "driver": "Xblock in out supply block_driver",
}


def in_ranges(analysis, writes, ranges):
    """Control lines that run an analysis in each range and write its vectors.

    The deck starts in the high range, and each pass alters only the drives that differ from the pass before.
    """
    lines, drive = [], DRIVES["high"]
    for index, name in enumerate(ranges):
        if name not in DRIVES:
            raise ModelError(f"no range {name!r}, only {', '.join(DRIVES)}")
        changes = [f"alterparam {parameter}={value}" for parameter, value in DRIVES[name].items() if drive[parameter] != value]
        if changes:
            lines += [*changes, "reset"]
        drive = DRIVES[name]
        lines += [analysis, *writes(index, name)]
    return "\n".join(lines)


def sp_control(prefix, ranges=("high",)):
    return in_ranges(f"sp lin 1 {CENTRE:g} {CENTRE:g}",
                     lambda index, name: [f"wrdata {prefix}_{name}.dat S_1_1 S_2_1 S_1_2 S_2_2"], ranges)


def noise_control(prefix, output, ranges=("high",)):
    # At one frequency a noise analysis makes its spectra only, and they are the current plot.
    return in_ranges(f"noise v({output}) Vsource lin 1 {CENTRE:g} {CENTRE:g}",
                     lambda index, name: [f"wrdata {prefix}_{name}.dat inoise_spectrum"], ranges)


def noise_source(z):
    """A silent source resistor with its reactance into node in, and a silent 50 ohm load on out."""
    ohms, kind, value = source_elements(z)
    return (f"Vsource emf 0 dc 0 ac 1\nRsource emf reactance {ohms:.9g} noisy=0\n{kind}source reactance in {value:.9g}\n"
            # Behind a series C, node in would float at DC, and ngspice's operating
            # point then came out wrong (14 mA in the gain stage instead of 6 mA).
            "Rhold in 0 1G noisy=0\n"
            "Cbias_tee out load 1u\nRload load 0 50 noisy=0")


# CHARACTERISATION

def characterise(run):
    """Every figure of the model at the run's corner, as {name: value}."""
    figures = {}

    # WHOLE CHAIN
    run.simulate("chain_sp", bench_circuit(ROOT / "benches/sp.sp"), sp_control("chain_sp", RANGES))
    run.simulate("chain_noise", bench_circuit(ROOT / "benches/noise.sp"), noise_control("chain_noise", "rf_out", RANGES))
    chain_gain = {name: float(measure.db20(run.network(f"chain_sp_{name}")[1, 0])) for name in RANGES}
    chain_nf = {name: 10 * math.log10(run.noise_factor(f"chain_noise_{name}", Z0)) for name in RANGES}

    # BLOCK TWO-PORTS
    run.simulate("input_sp", f"{SUPPLY}\n{SP_PORTS}\n{BLOCKS['input']}", sp_control("input_sp", INPUT_STATES))
    run.simulate("gain_sp", f"{SUPPLY}\n{SP_PORTS}\n{BLOCKS['gain']}", sp_control("gain_sp", RANGES))
    run.simulate("driver_sp", f"{SUPPLY}\n{SP_PORTS}\n{BLOCKS['driver']}", sp_control("driver_sp"))
    s_input = {state: run.network(f"input_sp_{state}") for state in INPUT_STATES}
    s_gain = {name: run.network(f"gain_sp_{name}") for name in RANGES}
    s_driver = run.network("driver_sp_high")

    # SOURCE IMPEDANCES IN THE CHAIN
    # The chain's source is 50 ohm, so each block sees the output reflection of
    # the cascade ahead of it.
    gamma_input = {state: output_reflection(s_input[state], 0) for state in INPUT_STATES}
    gamma_gain = {name: output_reflection(cascade([s_input[INPUT_STATE[name]], s_gain[name]]), 0) for name in RANGES}

    # BLOCK NOISE FACTORS
    run.simulate("input_noise", f"{SUPPLY}\n{noise_source(Z0 + 0j)}\n{BLOCKS['input']}",
                 noise_control("input_noise", "out", INPUT_STATES))
    factor_input = {state: run.noise_factor(f"input_noise_{state}", Z0) for state in INPUT_STATES}
    factor_gain, factor_driver = {}, {}
    for name in RANGES:
        source = impedance(gamma_input[INPUT_STATE[name]])
        run.simulate(f"gain_noise_{name}", f"{SUPPLY}\n{noise_source(source)}\n{BLOCKS['gain']}",
                     noise_control("gain_noise", "out", (name,)))
        factor_gain[name] = run.noise_factor(f"gain_noise_{name}", source.real)
    for name in RANGES:
        source = impedance(gamma_gain[name])
        run.simulate(f"driver_noise_{name}", f"{SUPPLY}\n{noise_source(source)}\n{BLOCKS['driver']}",
                     noise_control(f"driver_noise_{name}", "out"))
        factor_driver[name] = run.noise_factor(f"driver_noise_{name}_high", source.real)

    # CASCADE
    model_gain, model_nf = {}, {}
    for name in RANGES:
        state = INPUT_STATE[name]
        model_gain[name] = float(measure.db20(cascade([s_input[state], s_gain[name], s_driver])[1, 0]))
        gains = [available_gain(s_input[state], 0), available_gain(s_gain[name], gamma_input[state]), 1.0]
        factor = friis([factor_input[state], factor_gain[name], factor_driver[name]], gains)
        model_nf[name] = 10 * math.log10(factor)
        figures[f"gain_{name}_db"] = model_gain[name]
        figures[f"chain_gain_{name}_db"] = chain_gain[name]
        figures[f"nf_{name}_db"] = model_nf[name]
        figures[f"chain_nf_{name}_db"] = chain_nf[name]

    # The attenuate-low entries are named "input" and "gain", as the linearity
    # record reads them.
    run.record({
        "frequency_hz": CENTRE,
        "s": {"input": s_input["high"], "input_attenuate": s_input["attenuate"], "driver": s_driver,
              **{f"gain_{name}": s_gain[name] for name in RANGES}},
        "source_ohms": {"input": Z0, "gain": impedance(gamma_input["high"]),
                        "gain_attenuate": impedance(gamma_input["attenuate"]),
                        **{f"driver_{name}": impedance(gamma_gain[name]) for name in RANGES}},
        "noise_factor": {"input": factor_input["high"], "input_attenuate": factor_input["attenuate"],
                         **{f"gain_{name}": factor_gain[name] for name in RANGES},
                         **{f"driver_{name}": factor_driver[name] for name in RANGES}},
    })
    figures["gain_error_db"] = worst_error(model_gain, chain_gain)
    figures["nf_error_db"] = worst_error(model_nf, chain_nf)

    # BOOST
    figures["boost"] = boost(run)

    # SENSITIVITY
    for name in RANGES:
        figures[f"floor_{name}_dbm"] = noise_floor_dbm(model_nf[name])
        figures[f"sensitivity_{name}_dbm"] = figures[f"floor_{name}_dbm"] + DETECTION_SNR_DB
    return figures


def boost(run):
    """M1's drain current over its gate voltage with the transformer as drawn, over the same with k = 0."""
    circuit = f"{SUPPLY}\nVsource emf 0 dc 0 ac 1\nRsource emf in 50\n{BLOCKS['input']}\nCbias_tee out load 1u\nRload load 0 50"
    transconductance = "let transconductance = l.xblock.xcoils.lprimary#branch / v(xblock.xinput.gate_m1)"
    analysis = f"ac lin 1 {CENTRE:g} {CENTRE:g}"
    run.simulate("boost", circuit, "\n".join([
        analysis, transconductance, "wrdata boost_coupled.dat transconductance",
        "alter k.xblock.xcoils.ktransformer 0",
        analysis, transconductance, "wrdata boost_uncoupled.dat transconductance"]))
    coupled, uncoupled = (measure.read_table(run.folder / f"boost_{name}.dat", ["transconductance"])["transconductance"][0]
                          for name in ("coupled", "uncoupled"))
    # An alter that missed the coupling would read exactly 1, inside the row.
    if abs(coupled - uncoupled) <= 1e-9 * abs(coupled):
        raise ModelError("the transconductance did not move with k = 0, so the transformer's coupling was not changed")
    return float(abs(coupled) / abs(uncoupled))


def main():
    folder, header, netlist = (os.environ.get(name) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    if not all((folder, header, netlist)):
        print("model: run it as a command bench of signoff (SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST)", file=sys.stderr)
        return 2
    try:
        figures = characterise(Run(folder, corner_preamble(header, netlist)))
    except (ModelError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
