import concurrent.futures
import json
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from umbar import linearity, measure

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
STEP = 2e-12


def write_wrdata(path, columns):
    """A file in the form that wrdata writes with wr_vecnames and wr_singlescale."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def envelope(time, levels, start, hold, rise=0.2e-9):
    """A piecewise-linear envelope that steps through levels, each held for hold from start on, then falls to 0."""
    points, values = [0.0, start], [0.0, 0.0]
    for index, level in enumerate(levels):
        points += [start + index * hold + rise, start + (index + 1) * hold]
        values += [level, level]
    points.append(points[-1] + rise)
    values.append(0.0)
    return np.interp(time, points, values)


def dbm_volts(dbm, ohms=50.0):
    """Source EMF whose available power is dbm."""
    return math.sqrt(8 * ohms * 1e-3 * 10 ** (dbm / 10))


def cubic_staircase(a3, reference=-50.0, first=-30.0, stride=1.0, steps=11):
    """A staircase through y = x - a3 x^3, x being half the source EMF as behind a matched 50 ohm."""
    levels = [reference, *(first + stride * index for index in range(steps)), reference]
    hold = 6e-9
    time = np.arange(0, 2e-9 + hold * len(levels) + 1e-9, STEP)
    single = envelope(time, [dbm_volts(level) for level in levels], 2e-9, hold)
    source = single * np.sin(2 * np.pi * linearity.CENTRE * time)
    x = source / 2
    return {"scale": time, "source_volts": source, "output": x - a3 * x ** 3, "single_volts": single,
            "supply_current": np.full(len(time), 0.02)}


def cubic_p1db_dbm(a3):
    """Cubic compression: the fundamental of x - a3 x^3 is A - 3/4 a3 A^3."""
    amplitude = math.sqrt((1 - 10 ** (-1 / 20)) * 4 / (3 * a3))
    return 10 * math.log10((2 * amplitude) ** 2 / (8 * 50) / 1e-3)


def two_tone_record(lower, upper, levels=(-50.0, -44.0), gain=10.0):
    """Two tones at each level, fundamentals at gain times the source's, IM3 products of lower and upper times A^3."""
    hold = 14e-9
    time = np.arange(0, 2e-9 + hold * len(levels) + 1e-9, STEP)
    pair = envelope(time, [dbm_volts(level) for level in levels], 2e-9, hold)
    low, high = linearity.PAIR
    phase = {frequency: 2 * np.pi * frequency * time for frequency in (low, high, 2 * low - high, 2 * high - low)}
    source = pair * (np.sin(phase[low]) + np.sin(phase[high]))
    output = (gain * source + lower * pair ** 3 * np.sin(phase[2 * low - high])
              + upper * pair ** 3 * np.sin(phase[2 * high - low]))
    return {"scale": time, "source_volts": source, "output": output, "pair_volts": pair}


# POWERS AND PLATEAUS

def test_available_and_delivered_power():
    assert linearity.available_dbm(math.sqrt(8 * 50 * 1e-3), 50) == pytest.approx(0.0, abs=1e-9)
    assert linearity.delivered_dbm(math.sqrt(2 * 50 * 1e-3), 50) == pytest.approx(0.0, abs=1e-9)
    assert linearity.available_dbm(1.0, 200) == pytest.approx(linearity.available_dbm(0.5, 50), abs=1e-9)
    with pytest.raises(linearity.LinearityError):
        linearity.available_dbm(0.0, 50)


def test_plateaus_found_between_ramps():
    time = np.arange(0, 40e-9, STEP)
    spans = linearity.plateaus(time, envelope(time, [1.0, 2.0, 2.5], 2e-9, 10e-9), 5e-9)
    assert [round(value, 6) for *_, value in spans] == [1.0, 2.0, 2.5]
    assert spans[0][0] == pytest.approx(2.2e-9, abs=STEP)
    assert spans[2][1] == pytest.approx(32e-9, abs=STEP)


# COMPRESSION

@pytest.mark.parametrize("a3", [2.0, 8.0])
def test_cubic_compression_point(a3):
    figures = linearity.compression(cubic_staircase(a3, first=cubic_p1db_dbm(a3) - 6.3), 50, 50)
    assert figures["gain_db"] == pytest.approx(0.0, abs=0.02)
    assert figures["p1db_dbm"] == pytest.approx(cubic_p1db_dbm(a3), abs=0.05)
    assert figures["recovery_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["drift_db"] < 0.01


def test_burst_of_scattered_points_is_ignored():
    # ngspice writes such a burst after a rejected step, and a spline through it swings wildly.
    record = cubic_staircase(2.0, first=cubic_p1db_dbm(2.0) - 6.3)
    where = np.searchsorted(record["scale"], 7e-9)
    burst = {"scale": record["scale"][where] + np.arange(1, 9) * 3e-16}
    burst["output"] = np.interp(burst["scale"], record["scale"], record["output"]) + 1e-4 * np.array([1, -1] * 4)
    for name in ("source_volts", "single_volts", "supply_current"):
        burst[name] = np.interp(burst["scale"], record["scale"], record[name])
    spliced = {name: np.insert(values, where + 1, burst[name]) for name, values in record.items()}
    figures = linearity.compression(spliced, 50, 50)
    assert figures["p1db_dbm"] == pytest.approx(cubic_p1db_dbm(2.0), abs=0.05)
    assert figures["drift_db"] < 0.01


def test_unsettled_step_fails():
    record = cubic_staircase(2.0, first=cubic_p1db_dbm(2.0) - 6.3)
    # The output grows by 5 % a ns through every step.
    record["output"] = record["output"] * (1 + 0.05 * ((record["scale"] - 2e-9) % 6e-9) / 1e-9)
    with pytest.raises(linearity.LinearityError, match="not settled"):
        linearity.compression(record, 50, 50)


def test_compression_takes_the_first_crossing_in_either_order():
    levels = [-30, -28, -26, -24, -22]
    first = linearity.compression_point(levels, [20, 19.5, 18.5, 20.5, 17], 20)
    later = linearity.compression_point(levels, [20, 20.5, 19.5, 18.5, 17], 20)
    assert -28 < first < -26 and -26 < later < -24
    assert first == pytest.approx(10 * math.log10((10 ** -2.8 + 10 ** -2.6) / 2), abs=1e-9)


def test_compression_that_is_never_reached_fails():
    with pytest.raises(linearity.LinearityError, match="short of"):
        linearity.compression_point([-30, -28, -26], [20, 19.8, 19.5], 20)


def test_compression_at_the_first_step_fails():
    with pytest.raises(linearity.LinearityError, match="first step"):
        linearity.compression_point([-30, -28, -26], [18.5, 18, 17], 20)


def test_staircase_without_its_final_reference_fails():
    record = cubic_staircase(2.0)
    cut = record["scale"] < record["scale"][-1] - 5e-9
    with pytest.raises(linearity.LinearityError, match="does not repeat"):
        linearity.compression({name: values[cut] for name, values in record.items()}, 50, 50)


# INTERCEPT

def test_intercept_of_a_two_tone_record():
    # IM3 of c A^3 against a fundamental of g A puts the intercept at A^2 = g / c.
    gain, lower = 10.0, 400.0
    figures = linearity.two_tone(two_tone_record(lower, lower / 4, gain=gain), 50, 50)
    expected = linearity.available_dbm(math.sqrt(gain / lower), 50)
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.05)
    assert figures["iip3_next_dbm"] == pytest.approx(expected, abs=0.05)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.02)


def test_intercept_takes_the_worse_sideband_in_either_order():
    first = linearity.two_tone(two_tone_record(400.0, 100.0), 50, 50)
    second = linearity.two_tone(two_tone_record(100.0, 400.0), 50, 50)
    assert first["iip3_dbm"] == pytest.approx(second["iip3_dbm"], abs=0.05)
    assert first["iip3_dbm"] == pytest.approx(linearity.available_dbm(math.sqrt(10 / 400), 50), abs=0.05)


# CASCADE

def test_cascade_of_compression_points():
    assert linearity.cascade_p1db(2.0, 1.0, math.inf, 1.0, math.inf) == pytest.approx(2.0)
    assert linearity.cascade_p1db(1.0, 10.0, 1.0, 1.0, math.inf) == pytest.approx(1 / 11)
    assert linearity.cascade_p1db(1.0, 10.0, 10.0, 10.0, 100.0) == pytest.approx(1 / 3)
    # The same stages in the other order: a weak last stage costs its gain ahead.
    assert linearity.cascade_p1db(10.0, 10.0, 1.0, 1.0, math.inf) < linearity.cascade_p1db(1.0, 10.0, 10.0, 1.0, math.inf)
    with pytest.raises(linearity.LinearityError):
        linearity.cascade_p1db(1.0, 10.0, 0.0, 1.0, 1.0)


def matched_model(gain=3.0):
    through = np.array([[0, 0], [gain, 0]], dtype=complex)
    return ({name: through for name in linearity.TWO_PORTS}, {name: 50 + 0j for name in linearity.SOURCES})


def test_terminations_from_matched_blocks():
    # Matched blocks present 50 ohm to each other, and the transducer gain is |S21|^2.
    s, sources = matched_model()
    through = s["input"]
    for name in linearity.RANGES:
        for z_source, z_load in linearity.block_terminations(s, sources, name).values():
            assert z_source == pytest.approx(50) and z_load == pytest.approx(50)
    assert linearity.transducer_gain_db(through, 50, 50) == pytest.approx(20 * math.log10(3))
    capacitive = linearity.elements(100 - 50j, "source")
    assert capacitive["source_farads"] == pytest.approx(1 / (2 * np.pi * 6.75e9 * 50))
    assert capacitive["source_henries"] == 0 and capacitive["source_ohms"] == pytest.approx(100)
    inductive = linearity.elements(100 + 50j, "load")
    assert inductive["load_henries"] == pytest.approx(50 / (2 * np.pi * 6.75e9)) and inductive["load_farads"] == 1e-9
    assert linearity.elements(50 + 0j, "load") == {"load_ohms": 50, "load_henries": 0, "load_farads": 1e-9}


def test_attenuating_range_takes_its_own_two_ports():
    s, sources = matched_model()
    # An S22 of 1/3 is 100 ohm.
    s["input_attenuate"] = np.array([[0, 0], [0.25, 1 / 3]], dtype=complex)
    s["gain_attenuate"] = np.array([[0.5, 0], [2, 0]], dtype=complex)
    sources["driver_attenuate"] = 80 + 20j
    found = linearity.block_terminations(s, sources, "attenuate")
    assert found["gain"][0] == pytest.approx(100)
    assert found["input"][1] == pytest.approx(150)
    assert found["driver"][0] == pytest.approx(80 + 20j)
    assert linearity.block_terminations(s, sources, "low")["gain"][0] == pytest.approx(50)
    g1, g2 = linearity.chain_gains(s, "attenuate")
    # The mismatched output makes the available gain (1/4)^2 / (1 - 1/9), above the transducer gain into 50 ohm.
    assert g1 == pytest.approx(0.0703125, rel=1e-9)
    # 4 (1 - 1/9) / (1 - 0.5 / 3)^2, the gain stage fed from 100 ohm
    assert g2 == pytest.approx(5.12, rel=1e-9)
    assert linearity.two_port(s, "input", "high") is s["input"]
    assert linearity.two_port(s, "driver", "attenuate") is s["driver"]


@pytest.mark.parametrize("name, chain, blocks", [
    ("high", {"high_gain": 1, "attenuating": 0}, [{"attenuating": 0}, {"high_gain": 1, "attenuating": 0}, {}]),
    ("low", {"high_gain": 0, "attenuating": 0}, [{"attenuating": 0}, {"high_gain": 0, "attenuating": 0}, {}]),
    ("attenuate", {"high_gain": 1, "attenuating": 1}, [{"attenuating": 1}, {"high_gain": 1, "attenuating": 1}, {}]),
])
def test_pin_drives_of_each_range(name, chain, blocks):
    assert linearity.range_at(name) == chain
    assert [linearity.range_at(name, linearity.BLOCK_PINS[block]) for block in ("input", "gain", "driver")] == blocks


def test_every_range_has_its_staircases():
    for name in linearity.RANGES:
        reference, first, stride = linearity.STAIRCASES["chain", name]
        pair_first, pair_stride = linearity.PAIRS[name]
        assert first - reference >= 10 and pair_first + pair_stride <= first
        for block in linearity.BLOCK_BENCHES:
            reference, first, stride = linearity.STAIRCASES[block, name]
            assert first - reference >= 10 and stride > 0


# MISSING AND GARBLED INPUT

def test_missing_post_log_fails(tmp_path):
    with pytest.raises(linearity.LinearityError, match="no such file"):
        linearity.read_figures(tmp_path / "post.log", ["p1db_dbm"])


def test_garbled_post_log_fails():
    with pytest.raises(linearity.LinearityError, match="not a number"):
        linearity.read_figures(CASES / "linearity_garbled_post.log", ["gain_db"])


def test_post_log_without_a_figure_fails(tmp_path):
    (tmp_path / "post.log").write_text("gain_db = 24.6\np1db_dbm = -29.0\n")
    with pytest.raises(linearity.LinearityError, match="no drift_db"):
        linearity.read_figures(tmp_path / "post.log", ["gain_db", "drift_db"])


def test_garbled_model_fails():
    with pytest.raises(linearity.LinearityError, match="garbled"):
        linearity.load_model(CASES / "linearity_garbled_model.json")


def test_model_of_three_ranges_is_read(tmp_path):
    matrix = [[[0.1, -0.2], [0.0, 0.01]], [[3.0, 1.0], [0.2, -0.1]]]
    data = {"frequency_hz": 6.75e9, "s": {name: matrix for name in linearity.TWO_PORTS},
            "source_ohms": {"input": 50.0, **{name: [60.0, -5.0] for name in linearity.SOURCES}}}
    (tmp_path / "model.json").write_text(json.dumps(data))
    s, sources = linearity.load_model(tmp_path / "model.json")
    assert s["input_attenuate"][0, 0] == pytest.approx(0.1 - 0.2j) and s["gain_attenuate"][1, 0] == pytest.approx(3 + 1j)
    assert sources["driver_attenuate"] == pytest.approx(60 - 5j)

    # A model of the two older ranges alone has no attenuating two-ports.
    del data["s"]["input_attenuate"], data["s"]["gain_attenuate"], data["source_ohms"]["driver_attenuate"]
    (tmp_path / "model.json").write_text(json.dumps(data))
    with pytest.raises(linearity.LinearityError, match="garbled.*input_attenuate"):
        linearity.load_model(tmp_path / "model.json")


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert linearity.post("chain") == 1
    with pytest.raises(measure.MeasureError):
        linearity.post_chain(tmp_path)


def test_block_without_its_resistances_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_SOURCE_OHMS", raising=False)
    write_wrdata(tmp_path / "linearity.dat", {"time": cubic_staircase(2.0)["scale"][:10], **{
        name: np.zeros(10) for name in ("source_volts", "output", "single_volts", "supply_current")}})
    with pytest.raises(linearity.LinearityError, match="SIGNOFF_SOURCE_OHMS"):
        linearity.post_block(tmp_path)


# THE STAIRCASE IN NGSPICE

def tanh_p1db_dbm(saturation):
    """Compression of v = saturation tanh(x / saturation), from the fundamental of the tanh of a sine."""
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)

    def ratio(amplitude):
        return 2 * np.mean(np.tanh(amplitude * np.sin(phase)) * np.sin(phase)) / amplitude

    low, high = 0.01, 3.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if ratio(middle) > 10 ** (-1 / 20) else (low, middle)
    return linearity.available_dbm(2 * saturation * low, 50)


def test_tanh_compressor_in_ngspice(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    deck = (CASES / "linearity_tanh.sp").read_text().replace("{staircase}", str(ROOT / "benches/linearity_staircase.sp"))
    (tmp_path / "linearity_tanh.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "linearity_tanh.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    table = measure.read_table(tmp_path / "linearity.dat", ["source_volts", "output", "single_volts", "supply_current"])
    figures = linearity.compression(table, 50, 50)
    assert figures["gain_db"] == pytest.approx(0.0, abs=0.05)
    assert figures["p1db_dbm"] == pytest.approx(tanh_p1db_dbm(0.1), abs=0.05)


# RECORD

def test_missing_figures_are_written_as_such(tmp_path):
    chain = {"idle_ma": 20.6, "gain_db": 24.6, "p1db_dbm": -28.7, "recovery_db": 0.16, "drift_db": 0.002,
             "iip3_dbm": -19.5, "iip3_next_dbm": -19.1, "im3_slope": 2.2}
    results = {(corner, name): {} for corner in linearity.CORNERS for name in linearity.RANGES}
    results["tt", "high"] = {"chain": chain, "startup_ma": 20.65, "model_p1db_dbm": -29.2}
    failures = {("tt", "low", "chain"): "signoff sim exited with 1"}
    found = linearity.rows(results, failures)
    assert len(found) == 3 * len(linearity.CORNERS) * len(linearity.RANGES)
    values = {(corner, name, key): value for corner, name, key, value, _ in found}
    assert values["tt", "high", "p1db_dbm"] == -28.7 and values["tt", "high", "p1db_model_dbm"] == -29.2
    assert values["tt", "high", "iip3_dbm"] is None  # slope outside 2.5 to 3.5
    assert values["tt", "low", "p1db_dbm"] is None
    linearity.write_table(tmp_path / "linearity.csv", found, "abc1234")
    lines = (tmp_path / "linearity.csv").read_text().splitlines()
    assert lines[0].startswith("# Generated by make linearity") and lines[1] == "corner,range,figure,value,unit,source"
    assert "tt,high,p1db_dbm,-28.70,dBm,extracted layout" in lines and "tt,low,p1db_dbm,missing,dBm,extracted layout" in lines
    linearity.write_record(tmp_path / "linearity.md", results, failures, [("signoff sim x", 1, 3.0)], 60.0, "abc1234")
    record = (tmp_path / "linearity.md").read_text()
    assert record.startswith("Generated by `make linearity`")
    assert "| tt | high | -28.70 | -29.20 | -0.50 | rejected, IM3 slope 2.20 dB/dB |" in record
    assert "| tt | low | missing | missing | missing | missing |" in record
    assert "- tt, low range, chain: signoff sim exited with 1" in record
    assert "| tt | attenuate | missing | missing | missing | missing |" in record
    assert values["slow_cold", "attenuate", "iip3_dbm"] is None


def test_chain_runs_drive_both_pins(tmp_path):
    class Failed:
        def __init__(self):
            self.calls = []

        def submit(self, name, benches, corner, at=None):
            self.calls.append((name, benches, corner, at or {}))
            future = concurrent.futures.Future()
            future.set_result((tmp_path / name, subprocess.CompletedProcess([], 1, "", "failed")))
            return future

    runs = Failed()
    results, failures = linearity.characterise(runs, ("tt",))
    chains = {name: at for name, benches, _, at in runs.calls if benches == ["linearity"]}
    assert chains["chain_tt_attenuate"] == {"high_gain": 1, "attenuating": 1, "reference": -30, "first": -18, "stride": 2,
                                            "pair_first": -30, "pair_stride": 6}
    assert chains["chain_tt_low"]["high_gain"] == 0 and chains["chain_tt_low"]["attenuating"] == 0
    assert set(results) == {("tt", name) for name in linearity.RANGES}
    assert ("tt", "attenuate", "chain") in failures and ("tt", "attenuate", "model") in failures


@pytest.mark.parametrize("argv", [["fast_hot"], ["tt", "nokit"]])
def test_unknown_corner_is_refused_before_any_run(argv, monkeypatch):
    monkeypatch.setattr(linearity, "Runs", lambda workers: pytest.fail("a run was started"))
    assert linearity.main(argv) == 2
