import math
import shutil
import subprocess

import numpy as np
import pytest

from umbar import measure, post

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def write_table(path, scale_name, scale, columns):
    """A file in the form that wrdata writes with wr_vecnames and wr_singlescale."""
    header = [scale_name]
    data = [np.asarray(scale, dtype=float)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            header += [name, name]
            data += [values.real, values.imag]
        else:
            header.append(name)
            data.append(values)
    rows = np.column_stack(data)
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def write_sweeps(folder, gain, s11, s21, s12, s22):
    for sweep, frequency in (("low", np.linspace(0.5e9, 2e9, 16)), ("wlan", np.linspace(5.15e9, 5.85e9, 15)),
                             ("band", np.linspace(6e9, 7.5e9, 61)),
                             ("wide", np.geomspace(0.5e9, 20e9, 40))):
        ones = np.ones(len(frequency))
        write_table(folder / f"sp_{gain}_{sweep}.dat", "frequency", frequency,
                    {"S_1_1": s11 * ones, "S_2_1": s21 * ones, "S_1_2": s12 * ones, "S_2_2": s22 * ones})


def run_ngspice(deck, folder):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


# LOSSLESS MATCHED NETWORK

def test_matched_lossless_line(tmp_path):
    # A matched lossless line: S21 of 0 dB, no reflection, and k and |delta| exactly 1.
    line = np.exp(-1j * 0.7)
    for gain in ("high", "low"):
        write_sweeps(tmp_path, gain, 0j, line, line, 0j)
    network = measure.read_network([tmp_path / f"sp_high_{sweep}.dat" for sweep in post.SWEEPS])
    k, delta = measure.rollett(network)
    assert np.allclose(measure.db20(network.s[:, 1, 0]), 0, atol=1e-9)
    assert np.allclose(k, 1, atol=1e-9)
    assert np.allclose(delta, 1, atol=1e-9)


def test_attenuator_sparameters_from_ngspice(tmp_path):
    # A matched pad of loss 2: S21 is -3.01 dB and S11 is far below -40 dB.
    shutil.copy(CASES / "attenuator_sp.sp", tmp_path)
    run_ngspice(tmp_path / "attenuator_sp.sp", tmp_path)
    network = measure.read_network([tmp_path / "attenuator.dat"])
    s21 = measure.db20(network.s[:, 1, 0])
    assert np.allclose(s21, -3.0103, atol=0.01)
    assert measure.greatest(network.f, measure.db20(network.s[:, 0, 0]), 6e9, 7.5e9) < -40


# NOISE

@pytest.mark.parametrize("celsius, expected_db", [(16.85, 3.0103), (85.0, 3.4928)])
def test_attenuator_noise_from_ngspice(tmp_path, celsius, expected_db):
    # Loss 2 at the circuit temperature T gives F = 1 + T/290.
    deck = (CASES / "attenuator_noise.sp").read_text().replace("{celsius}", f"{celsius}")
    (tmp_path / "attenuator_noise.sp").write_text(deck)
    run_ngspice(tmp_path / "attenuator_noise.sp", tmp_path)
    table = measure.read_table(tmp_path / "attenuator_noise.dat", ["inoise_spectrum"])
    figure = measure.noise_figure_db(table["inoise_spectrum"], 50)
    assert np.allclose(figure, expected_db, atol=0.02)


def test_noise_figure_of_a_known_density():
    # A density of 4 k T0 R is a noise factor of exactly 2.
    density = math.sqrt(4 * measure.BOLTZMANN * 290 * 50)
    assert measure.noise_figure_db([density], 50)[0] == pytest.approx(3.0103, abs=1e-4)
    assert measure.noise_figure_db([density], 100)[0] == pytest.approx(10 * math.log10(1.5), abs=1e-4)


# STABILITY

def test_rollett_by_hand(tmp_path):
    # S11 = -0.5, S22 = 0.4, S21 = 2, S12 = 0.05: delta = -0.2 - 0.1, so |delta| = 0.3,
    # and k = (1 - 0.25 - 0.16 + 0.09) / (2 * 0.1) = 3.4.
    write_sweeps(tmp_path, "high", -0.5 + 0j, 2 + 0j, 0.05 + 0j, 0.4 + 0j)
    network = measure.read_network([tmp_path / f"sp_high_{sweep}.dat" for sweep in post.SWEEPS])
    k, delta = measure.rollett(network)
    assert np.allclose(delta, 0.3, atol=1e-9)
    assert np.allclose(k, 3.4, atol=1e-9)


# WORST PICKS

@pytest.mark.parametrize("values, lowest, highest", [([3.0, 1.0, 2.0, 9.0], 1.0, 3.0), ([2.0, 1.0, 3.0, -9.0], 1.0, 3.0)])
def test_picks_in_both_orders(values, lowest, highest):
    # The point at 8 GHz lies outside the band and must never be picked.
    frequency = [6.0e9, 6.5e9, 7.0e9, 8.0e9]
    assert measure.least(frequency, values, 6e9, 7.5e9) == lowest
    assert measure.greatest(frequency, values, 6e9, 7.5e9) == highest


@pytest.mark.parametrize("position", [0, 1, 2, 3])
def test_least_and_greatest_at_every_position(position):
    frequency = [6.0e9, 6.5e9, 7.0e9, 7.5e9]
    values = [5.0, 5.0, 5.0, 5.0]
    values[position] = 1.0
    assert measure.least(frequency, values, 6e9, 7.5e9) == 1.0
    values[position] = 9.0
    assert measure.greatest(frequency, values, 6e9, 7.5e9) == 9.0


def test_pick_keeps_band_edges_and_refuses_an_empty_band():
    frequency, values = [5.9e9, 6.0e9, 7.5e9, 7.6e9], [-20.0, -7.0, -6.5, 0.0]
    assert measure.greatest(frequency, values, 6e9, 7.5e9) == -6.5
    assert measure.least(frequency, values, 6e9, 7.5e9) == -7.0
    with pytest.raises(measure.MeasureError):
        measure.least(frequency, values, 8e9, 9e9)


@pytest.mark.parametrize("high, low, step", [(10.0, 2.5, 12.04), (2.5, 10.0, -12.04)])
def test_sp_figures_step_and_sign(tmp_path, high, low, step):
    write_sweeps(tmp_path, "high", 0.2 + 0j, high + 0j, 0.001 + 0j, 0.3 + 0j)
    write_sweeps(tmp_path, "low", 0.25 + 0j, low + 0j, 0.001 + 0j, 0.3 + 0j)
    write_sweeps(tmp_path, "attenuate", 0.1 + 0j, low / 4 + 0j, 0.001 + 0j, 0.3 + 0j)
    figures = post.sp(tmp_path)
    assert figures["step_db"] == pytest.approx(step, abs=0.01)
    assert figures["s21_high_min_db"] == pytest.approx(20 * math.log10(high), abs=1e-6)
    assert figures["s11_high_max_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-6)
    assert figures["s11_low_max_db"] == pytest.approx(20 * math.log10(0.25), abs=1e-6)



def test_attenuating_figures(tmp_path):
    # A reflection of 0.1 is -20 dB, and S21 a quarter of the low range's is 12.04 dB under it.
    write_sweeps(tmp_path, "high", 0.2 + 0j, 10 + 0j, 0.001 + 0j, 0.3 + 0j)
    write_sweeps(tmp_path, "low", 0.25 + 0j, 2.5 + 0j, 0.001 + 0j, 0.3 + 0j)
    write_sweeps(tmp_path, "attenuate", 0.1 + 0j, 0.625 + 0j, 0.01 + 0j, 0.3 + 0j)
    figures = post.sp(tmp_path)
    assert figures["step_attenuate_db"] == pytest.approx(12.04, abs=0.01)
    assert figures["s11_attenuate_max_db"] == pytest.approx(-20, abs=1e-6)
    # |delta| = |0.1 * 0.3 - 0.01 * 0.625| and k = (1 - 0.01 - 0.09 + delta^2) / (2 * 0.00625)
    delta = abs(0.1 * 0.3 - 0.01 * 0.625)
    assert figures["delta_attenuate_max"] == pytest.approx(delta, abs=1e-9)
    assert figures["k_attenuate_min"] == pytest.approx((1 - 0.01 - 0.09 + delta ** 2) / (2 * 0.00625), rel=1e-9)


def test_attenuating_sweep_is_needed(tmp_path):
    write_sweeps(tmp_path, "high", 0.2 + 0j, 10 + 0j, 0.001 + 0j, 0.3 + 0j)
    write_sweeps(tmp_path, "low", 0.25 + 0j, 2.5 + 0j, 0.001 + 0j, 0.3 + 0j)
    with pytest.raises(measure.MeasureError, match="no such file"):
        post.sp(tmp_path)


def write_shaped(folder, gain, s21_db):
    """Sweeps whose S21 in dB follows a function of frequency in GHz, with a quiet match."""
    for sweep, frequency in (("low", np.linspace(0.5e9, 2e9, 16)), ("wlan", np.linspace(5.15e9, 5.85e9, 15)),
                             ("band", np.linspace(6e9, 7.5e9, 61)), ("wide", np.geomspace(0.5e9, 20e9, 40))):
        ones = np.ones(len(frequency))
        s21 = 10 ** (s21_db(frequency / 1e9) / 20) + 0j
        write_table(folder / f"sp_{gain}_{sweep}.dat", "frequency", frequency,
                    {"S_1_1": 0.2 * ones + 0j, "S_2_1": s21, "S_1_2": 0.001 * ones + 0j, "S_2_2": 0.3 * ones + 0j})


# Rising 2 dB across the band, and falling 2 dB, so that the WLAN figure sees
# the band's lower edge as the greatest in one case and the least in the other.
@pytest.mark.parametrize("shape, spread, wlan", [
    (lambda f: 20 + 2 * (f - 6) / 1.5, 2.0, 20 + 2 * (5.85 - 6) / 1.5 - 20),
    (lambda f: 22 - 2 * (f - 6) / 1.5, 2.0, 22 + 2 * (6 - 5.15) / 1.5 - 20),
    (lambda f: 24 - 8 * ((f - 6.75) / 0.75) ** 2, 8.0, 24 - 8 * ((5.85 - 6.75) / 0.75) ** 2 - 16),
])
def test_band_spread_and_wlan_excess(tmp_path, shape, spread, wlan):
    write_shaped(tmp_path, "high", shape)
    write_shaped(tmp_path, "low", lambda f: shape(f) - 12)
    write_shaped(tmp_path, "attenuate", lambda f: shape(f) - 24)
    figures = post.sp(tmp_path)
    assert figures["s21_high_spread_db"] == pytest.approx(spread, abs=1e-6)
    assert figures["s21_high_wlan_db"] == pytest.approx(wlan, abs=1e-6)
    assert figures["step_db"] == pytest.approx(12, abs=1e-6)
    assert figures["step_attenuate_db"] == pytest.approx(12, abs=1e-6)


def test_band_figures_need_the_wlan_sweep(tmp_path):
    write_shaped(tmp_path, "high", lambda f: 20 + 0 * f)
    write_shaped(tmp_path, "low", lambda f: 8 + 0 * f)
    write_shaped(tmp_path, "attenuate", lambda f: -4 + 0 * f)
    (tmp_path / "sp_high_wlan.dat").unlink()
    with pytest.raises(measure.MeasureError):
        post.sp(tmp_path)


# START-UP

@pytest.mark.parametrize("early, final, expected", [(9e-3, 10e-3, 10.0), (11e-3, 10e-3, 10.0), (10e-3, 5e-3, 100.0)])
def test_settle_error(early, final, expected):
    assert measure.settle_error_pct(early, final) == pytest.approx(expected)


def test_bias_that_never_starts_is_full_error():
    assert measure.settle_error_pct(20e-9, 20e-9) == 100.0


def test_startup_figures(tmp_path):
    time = np.linspace(0, 40e-6, 4001)
    current = np.where(time < 15.5e-6, 9e-3, 12e-3)
    stages = {"input_current": np.where(time < 20e-6, 1e-3, 5e-3), "gain_current": np.full(len(time), 4e-3),
              "driver_current": np.full(len(time), 2.5e-3)}
    write_table(tmp_path / "startup.dat", "time", time,
                {"supply_current": current, "supply_volts": np.full(len(time), 1.2), **stages})
    figures = post.startup(tmp_path)
    assert figures["settle_error_pct"] == pytest.approx(25.0, abs=0.5)
    assert figures["power_mw"] == pytest.approx(14.4, abs=0.01)
    assert (figures["input_ma"], figures["gain_ma"], figures["driver_ma"]) == pytest.approx((5.0, 4.0, 2.5))
    assert figures["bias_ma"] == pytest.approx(0.5)


def test_startup_needs_every_stage_current(tmp_path):
    time = np.linspace(0, 40e-6, 401)
    write_table(tmp_path / "startup.dat", "time", time, {"supply_current": np.full(len(time), 12e-3),
                "supply_volts": np.full(len(time), 1.2), "input_current": np.full(len(time), 5e-3),
                "gain_current": np.full(len(time), 4e-3)})
    with pytest.raises(measure.MeasureError):
        post.startup(tmp_path)


# TONES

# The tone bench's order of ranges, with the output's amplitude in each, mV
TONE_AMPLITUDES = {"high": 3.0, "low": 0.75, "attenuate": 0.1875}
TONE_START, TONE_FIRST, TONE_WINDOW = 1.99e-6, 2.02e-6, 45e-9


def tone_file(path, tau=2e-9, order=post.TONE_RANGES, slow=None, slow_tau=None):
    """A 1 mV source and an output that moves exponentially to each range's amplitude after each change."""
    time = np.arange(TONE_START, TONE_FIRST + (len(order) - 1) * TONE_WINDOW, 2e-12)
    amplitude = np.full(len(time), TONE_AMPLITUDES[order[0]] * 1e-3)
    range_drive = np.zeros(len(time))
    attenuate_drive = np.zeros(len(time))
    pins = {"high": (1.2, 0.0), "low": (0.0, 0.0), "attenuate": (1.2, 1.2)}
    for index, name in enumerate(order):
        start = TONE_FIRST + (index - 1) * TONE_WINDOW if index else TONE_START
        after = time >= start
        if index:
            before = TONE_AMPLITUDES[order[index - 1]] * 1e-3
            constant = slow_tau if index == slow else tau
            amplitude[after] = TONE_AMPLITUDES[name] * 1e-3 + (before - TONE_AMPLITUDES[name] * 1e-3) * np.exp(-(time[after] - start) / constant)
        range_drive[after], attenuate_drive[after] = pins[name]
    phase = 2 * np.pi * 6.75e9 * (time - 2e-6)
    source = np.where(time >= 2e-6, 1e-3 * np.sin(phase), 0)
    output = np.where(time >= 2e-6, amplitude * np.sin(phase + 1.1), 0)
    write_table(path, "time", time, {"source_volts": source, "output": output, "range_drive": range_drive,
                                     "attenuate_drive": attenuate_drive})


def settling(before, after, tau):
    """Time for an exponential from before to after to come within 1 dB of after."""
    bound = after * (10 ** (1 / 20) - 1) if before > after else after * (1 - 10 ** (-1 / 20))
    return tau * math.log(abs(before - after) / bound)


def test_tone_gains_and_settling(tmp_path):
    tone_file(tmp_path / "tone.dat")
    figures = post.tone(tmp_path)
    assert figures["gain_high_db"] == pytest.approx(20 * math.log10(6), abs=0.02)
    assert figures["gain_low_db"] == pytest.approx(20 * math.log10(1.5), abs=0.05)
    assert figures["gain_attenuate_db"] == pytest.approx(20 * math.log10(0.375), abs=0.05)
    # The slowest change is high to attenuating, 3 mV down to 0.1875 mV.
    assert figures["settle_ns"] == pytest.approx(settling(3.0, 0.1875, 2), abs=0.3)
    assert set(figures) == {"gain_high_db", "gain_attenuate_db", "gain_low_db", "settle_ns", "final_drift_db"}
    assert figures["final_drift_db"] < 0.01


def test_tone_settling_takes_the_slowest_change(tmp_path):
    # Low to high (the third change) with 5 ns must be picked over every 2 ns change.
    tone_file(tmp_path / "tone.dat", slow=3, slow_tau=5e-9)
    assert post.tone(tmp_path)["settle_ns"] == pytest.approx(settling(0.75, 3.0, 5), abs=0.3)


def test_tone_window_that_has_not_settled(tmp_path):
    # With 9 ns the high-to-attenuating window still moves between its last two 8 ns spans.
    tone_file(tmp_path / "tone.dat", slow=1, slow_tau=9e-9)
    figures = post.tone(tmp_path)
    assert figures["final_drift_db"] > 0.1


def test_tone_refuses_another_order_of_ranges(tmp_path):
    tone_file(tmp_path / "tone.dat", order=("high", "low", "attenuate", "high"))
    with pytest.raises(measure.MeasureError, match="should select"):
        post.tone(tmp_path)


def test_settle_time_never_settled_is_infinite():
    centres = np.linspace(0, 10e-9, 101)
    assert measure.settle_time(centres, np.full(101, 2.0), 0, 1.0) == math.inf
    assert measure.settle_time(centres, np.full(101, 1.05), 0, 1.0) == 0.0


# MISSING AND GARBLED FILES

def test_missing_file_fails(tmp_path, monkeypatch):
    with pytest.raises(measure.MeasureError, match="no such file"):
        post.sp(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["noise"]) == 1
    assert post.main(["nothing"]) == 2


@pytest.mark.parametrize("text, words", [
    ("", "no data"),
    ("frequency S_1_1 S_1_1\n6e9 0.1 oops\n", "not numeric"),
    ("frequency S_1_1 S_1_1\n6e9 0.1\n", "do not match"),
    ("frequency inoise_spectrum\n6e9 nan\n", "not finite"),
    ("frequency onoise_spectrum\n6e9 1e-9\n", "no column"),
    ("frequency inoise_spectrum\n7e9 1e-9\n6e9 1e-9\n", "not in order"),
])
def test_garbled_file_fails(tmp_path, text, words):
    (tmp_path / "noise_high.dat").write_text(text)
    with pytest.raises(measure.MeasureError, match=words):
        measure.read_table(tmp_path / "noise_high.dat", ["inoise_spectrum"])


def test_post_prints_figures(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 40e-6, 401)
    write_table(tmp_path / "startup.dat", "time", time, {"supply_current": np.full(401, 10e-3), "supply_volts": np.full(401, 1.2),
                **{name: np.full(401, 3e-3) for name in ("input_current", "gain_current", "driver_current")}})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["startup"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(printed["settle_error_pct"]) == pytest.approx(0.0)
    assert float(printed["power_mw"]) == pytest.approx(12.0)


def test_tone_drive_sample_on_the_threshold(tmp_path):
    # A drive sample that lands exactly on mid-supply must not count as an extra change.
    tone_file(tmp_path / "tone.dat")
    lines = (tmp_path / "tone.dat").read_text().split("\n")
    header, rows = lines[0], [line.split() for line in lines[1:] if line]
    index = next(i for i, row in enumerate(rows) if float(row[0]) > TONE_FIRST + 5e-9)
    rows[index][-2] = f"{0.6:.12e}"
    (tmp_path / "tone.dat").write_text(header + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    assert post.tone(tmp_path)["gain_high_db"] == pytest.approx(20 * math.log10(6), abs=0.02)


# COMPRESSION

def test_compression_of_a_known_record(tmp_path):
    # Transducer gain 2 x out / source: 4 at the small level and 3 at the large one.
    time = np.arange(0, 18.5e-9, 1e-12)
    level = np.where(time < 10e-9, 0.02, 0.2)
    phase = 2 * np.pi * 6.75e9 * time
    gain = np.where(time < 10e-9, 2.0, 1.5)
    write_table(tmp_path / "compression.dat", "time", time, {"source_volts": level * np.sin(phase),
                "output": gain * level * np.sin(phase + 0.4)})
    figures = post.compression(tmp_path)
    assert figures["gain_small_db"] == pytest.approx(20 * math.log10(4), abs=1e-3)
    assert figures["compression_db"] == pytest.approx(20 * math.log10(4 / 3), abs=1e-3)


# RANGE CHANGES FROM THE OPERATING POINT

def test_steering_dip_and_move(tmp_path):
    # M3's drain sits at 0.45 V and dips by 20 mV for 1 ns after the third change;
    # gain_out moves by 30 mV between the high range and the others.
    time = np.arange(0, 185e-9, 0.05e-9)
    starts = [5.05e-9, 35.05e-9, 65.05e-9, 95.05e-9, 125.05e-9, 155.05e-9]
    order = post.STEERING_RANGES
    pins = {"high": (1.2, 0.0), "low": (0.0, 0.0), "attenuate": (1.2, 1.2)}
    range_drive, attenuate_drive = np.zeros(len(time)), np.zeros(len(time))
    gain_out = np.zeros(len(time))
    for index, name in enumerate(order):
        after = time >= (starts[index - 1] if index else 0)
        range_drive[after], attenuate_drive[after] = pins[name]
        gain_out[after] = 1.17 if name == "high" else 1.2
    cascode = np.full(len(time), 0.45)
    cascode[(time >= starts[2]) & (time < starts[2] + 1e-9)] = 0.43
    write_table(tmp_path / "steering.dat", "time", time, {"range_drive": range_drive, "attenuate_drive": attenuate_drive,
                "cascode": cascode, "gain_out": gain_out})
    figures = post.steering(tmp_path)
    assert figures["cascode_dip_mv"] == pytest.approx(20, abs=1e-6)
    assert figures["gain_out_move_mv"] == pytest.approx(30, abs=1e-6)


def test_compression_refuses_another_level(tmp_path):
    # A large tone of 0.1 V is -16 dBm available, not the row's -10 dBm.
    time = np.arange(0, 18.5e-9, 1e-12)
    level = np.where(time < 10e-9, 0.02, 0.1)
    phase = 2 * np.pi * 6.75e9 * time
    write_table(tmp_path / "compression.dat", "time", time, {"source_volts": level * np.sin(phase),
                "output": 2 * level * np.sin(phase)})
    with pytest.raises(measure.MeasureError, match="EMF"):
        post.compression(tmp_path)
