import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from umbar import measure, model

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def run(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    return model.Run(tmp_path, (CASES / "model_stages.sp").read_text())


def two_port(run, name, instances):
    run.simulate(name, f"{model.SP_PORTS}\n{instances}", model.sp_control(name))
    return run.network(f"{name}_high")


def noise_factor(run, name, source, instances):
    run.simulate(name, f"{model.noise_source(source)}\n{instances}", model.noise_control(name, "out"))
    return run.noise_factor(f"{name}_high", source.real)


# LOSSLESS MATCH

def test_lossless_match_passes_gain_and_adds_no_noise(run):
    match = two_port(run, "match", "X1 in out lossless_match")
    stage = two_port(run, "stage", "X1 in out transconductor")
    whole = two_port(run, "whole", "X1 in mid lossless_match\nX2 mid out transconductor")
    assert model.available_gain(match, 0) == pytest.approx(1, abs=1e-5)
    source = model.impedance(model.output_reflection(match, 0))
    assert source == pytest.approx(12.5, abs=0.01)

    # All the source's available power reaches the 12.5 ohm input: v_in = E/4,
    # v_out = 0.2 S * E/4 * 25 ohm, so S21 = 2.5 (6.02 dB without the match).
    assert abs(model.cascade([match, stage])[1, 0]) == pytest.approx(2.5, rel=1e-4)
    assert abs(whole[1, 0]) == pytest.approx(2.5, rel=1e-4)

    # Rin equal to the source at 290 K doubles the source's noise.
    factor_match = noise_factor(run, "match_noise", 50 + 0j, "X1 in out lossless_match")
    factor_stage = noise_factor(run, "stage_noise", source, "X1 in out transconductor")
    factor_whole = noise_factor(run, "whole_noise", 50 + 0j, "X1 in mid lossless_match\nX2 mid out transconductor")
    assert factor_match == pytest.approx(1, abs=1e-9)
    assert factor_stage == pytest.approx(2, abs=1e-3)
    assert model.friis([factor_match, factor_stage], [model.available_gain(match, 0), 1]) == pytest.approx(factor_whole, rel=1e-4)
    assert factor_whole == pytest.approx(factor_stage, rel=1e-4)


# ATTENUATOR

def test_attenuator_ahead_of_a_stage(run):
    pad = two_port(run, "pad", "X1 in out attenuator")
    factor_pad = noise_factor(run, "pad_noise", 50 + 0j, "X1 in out attenuator")
    gain = model.available_gain(pad, 0)
    assert gain == pytest.approx(0.5, abs=1e-4)

    # A noiseless stage behind the pad gives 3.01 dB, and one of F = 2 gives
    # 2 + 1/0.5, 6.02 dB, which a gain taken as abs(S21) would put at 5.33 dB.
    assert 10 * math.log10(model.friis([factor_pad, 1.0], [gain, 1])) == pytest.approx(3.0103, abs=0.02)
    assert 10 * math.log10(model.friis([factor_pad, 2.0], [gain, 1])) == pytest.approx(6.0206, abs=0.02)


# TWO RC STAGES

def test_two_rc_stages_count_each_load_once(run):
    first = two_port(run, "first", "X1 in out rc_stage")
    second = two_port(run, "second", "X1 in out rc_stage capacitance=0.5p ohms=100")
    whole = two_port(run, "whole", "X1 in mid rc_stage\nX2 mid out rc_stage capacitance=0.5p ohms=100")
    cascaded = model.cascade([first, second])
    assert measure.db20(cascaded[1, 0]) == pytest.approx(measure.db20(whole[1, 0]), abs=0.001)
    assert cascaded[0, 0] == pytest.approx(whole[0, 0], abs=1e-5)

    # The first stage measured with the second's input attached counts that
    # capacitance twice, far outside the tolerance above.
    loaded = two_port(run, "loaded", "X1 in out rc_stage\nCnext out 0 0.5p")
    twice = model.cascade([loaded, second])
    assert abs(measure.db20(twice[1, 0]) - measure.db20(whole[1, 0])) > 0.5


# FRIIS AND PICKS

def test_friis_of_three_stages():
    assert model.friis([2.0, 3.0, 11.0], [10.0, 5.0, 1.0]) == pytest.approx(2.4)
    assert model.friis([11.0, 3.0, 2.0], [1.0, 5.0, 10.0]) == pytest.approx(13.2)


@pytest.mark.parametrize("chain, expected", [
    ({"high": 1.0, "low": 1.3, "attenuate": 1.1}, 0.3), ({"high": 1.3, "low": 1.0, "attenuate": 0.9}, 0.3),
    ({"high": 0.4, "low": 1.0, "attenuate": 1.2}, 0.6), ({"high": 1.0, "low": 0.4, "attenuate": 1.2}, 0.6),
    ({"high": 1.2, "low": 0.9, "attenuate": 1.7}, 0.7), ({"high": 0.8, "low": 1.1, "attenuate": 0.3}, 0.7)])
def test_worst_error_in_every_range(chain, expected):
    assert model.worst_error({"high": 1.0, "low": 1.0, "attenuate": 1.0}, chain) == pytest.approx(expected)


def test_source_elements():
    omega = 2 * math.pi * model.CENTRE
    assert model.source_elements(30 + 20j) == pytest.approx((30, "L", 20 / omega))
    ohms, kind, farads = model.source_elements(30 - 20j)
    assert (ohms, kind) == (30, "C") and farads == pytest.approx(1 / (omega * 20))


def test_noise_floor_and_reflection():
    assert model.noise_floor_dbm(0, bandwidth=1) == pytest.approx(-173.98, abs=0.01)
    assert model.noise_floor_dbm(3, bandwidth=1.5e9) == pytest.approx(-173.98 + 3 + 91.76, abs=0.01)
    assert model.impedance(model.reflection(75 - 20j)) == pytest.approx(75 - 20j)


# REFUSALS

def test_refuses_what_it_cannot_use(tmp_path):
    with pytest.raises(model.ModelError):
        model.friis([0.9, 2.0], [10.0, 1.0])
    with pytest.raises(model.ModelError):
        model.friis([2.0], [10.0, 1.0])
    with pytest.raises(model.ModelError):
        model.available_gain(np.array([[0.1, 0.0], [2.0, 1.2]]), 0)
    with pytest.raises(model.ModelError):
        model.source_elements(-5 + 10j)
    with pytest.raises(model.ModelError):
        model.worst_error({"high": 1.0}, {"high": 1.0, "low": 2.0})
    with pytest.raises(model.ModelError):
        model.worst_error({"high": 1.0, "low": 1.0}, {"high": 1.0, "low": 1.0, "attenuate": 1.0})
    with pytest.raises(model.ModelError, match="no range"):
        model.sp_control("wrong", ("high", "medium"))
    with pytest.raises(model.ModelError, match="no such file"):
        model.corner_preamble(tmp_path / "header.spice", tmp_path / "cells.spice")


def test_missing_or_garbled_results_fail(run):
    with pytest.raises(measure.MeasureError, match="no such file"):
        run.network("nothing_high")
    (run.folder / "garbled_high.dat").write_text("frequency inoise_spectrum\n6.75e9 oops\n")
    with pytest.raises(measure.MeasureError, match="not numeric"):
        run.noise_factor("garbled_high", 50)


# RANGE DRIVES

def test_ranges_alter_only_the_drives_that_change():
    writes = lambda index, name: [f"wrdata {name}"]
    assert model.in_ranges("op", writes, model.RANGES).splitlines() == [
        "op", "wrdata high",
        "alterparam high_gain=0", "reset", "op", "wrdata low",
        "alterparam high_gain=1", "alterparam attenuating=1", "reset", "op", "wrdata attenuate"]

    # A deck of the attenuating range alone starts from the high range's defaults.
    assert model.in_ranges("op", writes, ("attenuate",)).splitlines() == [
        "alterparam attenuating=1", "reset", "op", "wrdata attenuate"]
    assert model.in_ranges("op", writes, ("high", "attenuate", "low")).splitlines()[-5:] == [
        "alterparam high_gain=0", "alterparam attenuating=0", "reset", "op", "wrdata low"]
    assert model.INPUT_STATES == tuple(dict.fromkeys(model.INPUT_STATE.values()))


# A transconductance that reads both pins: 0.25 S with range alone high,
# 0.15 S with both high and 0.05 S with range low.
PIN_GAIN = """.param vdd=1.2
.subckt block_gain in out range attenuate supply
Rin in 0 50
Bgm 0 out i = v(in) * (0.05 + 0.2 * v(range) / 1.2 * (1 - v(attenuate) / 1.2) + 0.1 * v(range) * v(attenuate) / 1.44)
Rout out 0 50
.ends"""

# A through that a pin turns into the matched pad of loss 2. The switches are
# silent conductances of 1 kS or 1 nS, because ngspice's own switch stayed open
# in the sp analysis.
SWITCHED_PAD = """.param vdd=1.2
.subckt block_input in out attenuate supply
Bthrough in out i = v(in, out) * (1e3 * (1 - v(attenuate) / 1.2) + 1e-9)
Binto in pad_in i = v(in, pad_in) * (1e3 * v(attenuate) / 1.2 + 1e-9)
Xpad pad_in pad_out attenuator
Bout_of pad_out out i = v(pad_out, out) * (1e3 * v(attenuate) / 1.2 + 1e-9)
.ends"""


def test_supply_drives_both_pins_in_every_range(run):
    # Matched input and 25 ohm at the output, so |S21| = 25 ohm * gm.
    run.preamble += "\n" + PIN_GAIN
    run.simulate("decode", f"{model.SUPPLY}\n{model.SP_PORTS}\n{model.BLOCKS['gain']}", model.sp_control("decode", model.RANGES))
    expected = {"high": 6.25, "low": 1.25, "attenuate": 3.75}
    for name in model.RANGES:
        assert abs(run.network(f"decode_{name}")[1, 0]) == pytest.approx(expected[name], rel=1e-4), name


def test_input_states_switch_the_pad_in_noise_and_sp(run):
    run.preamble += "\n" + SWITCHED_PAD
    circuit = f"{model.SUPPLY}\n{model.SP_PORTS}\n{model.BLOCKS['input']}"
    run.simulate("switched", circuit, model.sp_control("switched", model.INPUT_STATES))
    run.simulate("switched_noise", f"{model.SUPPLY}\n{model.noise_source(50 + 0j)}\n{model.BLOCKS['input']}",
                 model.noise_control("switched_noise", "out", model.INPUT_STATES))
    through, pad = (run.network(f"switched_{state}") for state in model.INPUT_STATES)
    assert model.available_gain(through, 0) == pytest.approx(1, abs=1e-3)
    assert model.available_gain(pad, 0) == pytest.approx(0.5, abs=1e-3)
    assert run.noise_factor("switched_noise_high", 50) == pytest.approx(1, abs=1e-3)
    assert run.noise_factor("switched_noise_attenuate", 50) == pytest.approx(2, abs=1e-3)


def test_failed_simulation_fails(run):
    with pytest.raises(model.ModelError, match="ngspice failed"):
        run.simulate("broken", f"{model.SP_PORTS}\nX1 in out no_such_cell", model.sp_control("broken"))


def test_main_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 2


def test_bench_circuit_keeps_the_circuit_only(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include a.sp\nR1 a 0 50\n.control\nsp lin 1 1 1\n.endc\nC1 a 0 1p\n.end\n")
    assert model.bench_circuit(deck) == "R1 a 0 50\nC1 a 0 1p"


STAND_IN = """.param vdd=1.2
.subckt stand_in_coils in out
Lprimary in middle 1n
Rprimary middle out 10
Lsecondary idle 0 1n
{secondary}
Ktransformer Lprimary Lsecondary 0.8
.ends
.subckt stand_in_input in coils
Rgate in gate_m1 1
Rlink gate_m1 coils 1m
.ends
.subckt block_input in out attenuate vdd
Xinput in coils stand_in_input
Xcoils coils out stand_in_coils
.ends"""


def test_boost_reads_a_coupling_and_refuses_one_that_did_not_move(run):
    # A loaded secondary draws on the primary, so k = 0 moves the current. An
    # open secondary carries none, and an alter that changed nothing would read
    # exactly 1, inside the row.
    preamble = run.preamble
    run.preamble = preamble + "\n" + STAND_IN.format(secondary="Rsecondary idle 0 5")
    assert abs(model.boost(run) - 1) > 0.01
    run.preamble = preamble + "\n" + STAND_IN.format(secondary="")
    with pytest.raises(model.ModelError, match="did not move"):
        model.boost(run)


TRANSCONDUCTOR = """.param vdd=1.2
.subckt stand_in_input in drain source
Rgate in gate_m1 1m
Gm1 drain source gate_m1 source 0.1
.ends
.subckt stand_in_coils load drain source
Lprimary load drain 0.25n
Lsecondary {secondary} 1n
Ktransformer Lprimary Lsecondary 0.8
.ends
.subckt block_input in out attenuate vdd
Xinput in drain source stand_in_input
Xcoils out drain source stand_in_coils
.ends"""


def boost_by_hand(mutual):
    # The drain current runs through both windings, so the source sits at
    # j w (Ls + mutual) I, and I / Vg = gm / (1 + j w gm (Ls + mutual)).
    omega, gm, secondary = 2 * math.pi * model.CENTRE, 0.1, 1e-9
    return abs(1 + 1j * omega * gm * secondary) / abs(1 + 1j * omega * gm * (secondary + mutual))


@pytest.mark.parametrize("secondary, mutual", [("0 source", -0.4e-9), ("source 0", 0.4e-9)])
def test_boost_of_an_ideal_transconductor(run, secondary, mutual):
    # As drawn the secondary's dot is at ground, and the mutual inductance of
    # 0.8 sqrt(1n 0.25n) cancels part of the degeneration (1.594). Reversed
    # dots add it (0.724).
    run.preamble += "\n" + TRANSCONDUCTOR.format(secondary=secondary)
    expected = boost_by_hand(mutual)
    assert expected == pytest.approx(1.594 if mutual < 0 else 0.724, abs=0.001)
    assert model.boost(run) == pytest.approx(expected, rel=1e-3)
