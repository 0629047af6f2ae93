"""Prints the figures of one UMBAR bench, as "name = value", from the files its deck wrote in SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure

BAND = (6.0e9, 7.5e9)
WLAN = (5.15e9, 5.85e9)
STABILITY = (0.5e9, 20e9)
CENTRE = 6.75e9
SOURCE_OHMS = 50.0
SWEEPS = ("low", "wlan", "band", "wide")


def sp(folder):
    figures, s21 = {}, {}
    for gain in ("high", "low"):
        network = measure.read_network([folder / f"sp_{gain}_{sweep}.dat" for sweep in SWEEPS])
        frequency = network.f
        s21[gain] = measure.db20(network.s[:, 1, 0])
        k, delta = measure.rollett(network)
        if gain == "high":
            least = measure.least(frequency, s21[gain], *BAND)
            figures["s21_high_min_db"] = least
            figures["s21_high_spread_db"] = measure.greatest(frequency, s21[gain], *BAND) - least
            figures["s21_high_wlan_db"] = measure.greatest(frequency, s21[gain], *WLAN) - least
        figures[f"s11_{gain}_max_db"] = measure.greatest(frequency, measure.db20(network.s[:, 0, 0]), *BAND)
        figures[f"k_{gain}_min"] = measure.least(frequency, k, *STABILITY)
        figures[f"delta_{gain}_max"] = measure.greatest(frequency, delta, *STABILITY)
        figures[f"s21_{gain}_centre_db"] = measure.at(frequency, s21[gain], CENTRE)
    figures["step_db"] = figures["s21_high_centre_db"] - figures["s21_low_centre_db"]

    network = measure.read_network([folder / f"sp_attenuate_{sweep}.dat" for sweep in ("low", "band", "wide")])
    k, delta = measure.rollett(network)
    figures["s11_attenuate_max_db"] = measure.greatest(network.f, measure.db20(network.s[:, 0, 0]), *BAND)
    figures["k_attenuate_min"] = measure.least(network.f, k, *STABILITY)
    figures["delta_attenuate_max"] = measure.greatest(network.f, delta, *STABILITY)
    figures["s21_attenuate_centre_db"] = measure.at(network.f, measure.db20(network.s[:, 1, 0]), CENTRE)
    figures["step_attenuate_db"] = figures["s21_low_centre_db"] - figures["s21_attenuate_centre_db"]
    return figures


def noise(folder):
    figures = {}
    for gain in ("high", "low"):
        table = measure.read_table(folder / f"noise_{gain}.dat", ["inoise_spectrum"])
        figure = measure.noise_figure_db(table["inoise_spectrum"], SOURCE_OHMS)
        figures[f"nf_{gain}_max_db"] = measure.greatest(table["scale"], figure, *BAND)
    return figures


def startup(folder):
    stages = ["input_current", "gain_current", "driver_current"]
    table = measure.read_table(folder / "startup.dat", ["supply_current", "supply_volts", *stages])
    time, current = table["scale"], table["supply_current"]
    end = time[-1]
    early = measure.window_mean(time, current, 14.9e-6, 15e-6)
    final = measure.window_mean(time, current, end - 1e-6, end)
    power = measure.window_mean(time, current * table["supply_volts"], end - 1e-6, end)
    figures = {"settle_error_pct": measure.settle_error_pct(early, final), "power_mw": power * 1e3,
               "supply_final_ma": final * 1e3}
    remainder = final
    for name in stages:
        stage = measure.window_mean(time, table[name], end - 1e-6, end)
        figures[name.replace("_current", "_ma")] = stage * 1e3
        remainder -= stage
    figures["bias_ma"] = remainder * 1e3
    return figures


# The tone bench's ranges in order, each held until the next change, and the
# steering bench's, which crosses every ordered pair
TONE_RANGES = ("high", "attenuate", "low", "high")
STEERING_RANGES = ("high", "low", "attenuate", "high", "attenuate", "low", "high")
FINAL_SPAN = 8e-9  # the last span of a window gives its final amplitude
# The next change's pin edge reaches rf_out as a short pulse, which is large
# against the attenuating range's small tone, so each window ends 1 ns early.
EDGE_GUARD = 1e-9


def tone_ranges(range_drive, attenuate_drive):
    """The range selected at each sample: attenuate wins, then the range pin."""
    def level(drive):
        return drive > (drive.max() + drive.min()) / 2
    return np.where(level(attenuate_drive), "attenuate", np.where(level(range_drive), "high", "low"))


def range_events(table, expected):
    """Times of the range changes and the end of the run, once the pins are seen to select the expected ranges."""
    selected = tone_ranges(table["range_drive"], table["attenuate_drive"])
    changes = np.nonzero(selected[1:] != selected[:-1])[0] + 1
    order = tuple(selected[[0, *changes]])
    if order != expected:
        raise measure.MeasureError(f"the pins should select {' '.join(expected)}; they selected {' '.join(order)}")
    return [*table["scale"][changes], table["scale"][-1]]


def tone(folder):
    table = measure.read_table(folder / "tone.dat", ["source_volts", "output", "range_drive", "attenuate_drive"])
    time = table["scale"]
    events = range_events(table, TONE_RANGES)

    def amplitude(stop, span):
        out = measure.tone_amplitude(time, table["output"], CENTRE, stop - span, stop)
        source = measure.tone_amplitude(time, table["source_volts"], CENTRE, stop - span, stop)
        return out, float(measure.db20(2 * out / source))

    figures = {"gain_high_db": amplitude(events[0] - EDGE_GUARD, 15e-9)[1]}
    settle, drift = [], []
    for index, (event, stop) in enumerate(zip(events[:-1], events[1:])):
        stop -= EDGE_GUARD
        final, gain = amplitude(stop, FINAL_SPAN)
        before, _ = amplitude(stop - FINAL_SPAN, FINAL_SPAN)
        drift.append(abs(float(measure.db20(final / before))))
        figures.setdefault(f"gain_{TONE_RANGES[index + 1]}_db", gain)
        centres, amplitudes = measure.envelope(time, table["output"], CENTRE, event - 2e-9, stop, 10e-12)
        settle.append(measure.settle_time(centres, amplitudes, event, final))
    figures["settle_ns"] = max(settle) * 1e9
    figures["final_drift_db"] = max(drift)
    return figures


def steering(folder):
    """Dip of M3's drain and the move of gain_out at each change of range, from the operating point."""
    table = measure.read_table(folder / "steering.dat", ["range_drive", "attenuate_drive", "cascode", "gain_out"])
    time = table["scale"]
    events = range_events(table, STEERING_RANGES)
    dips, steps = [], []
    for event, stop in zip(events[:-1], events[1:]):
        before = (time >= event - 2e-9) & (time < event)
        after = (time >= event) & (time <= stop)
        if np.count_nonzero(before) < 2 or np.count_nonzero(after) < 2:
            raise measure.MeasureError(f"too few points around the change at {event:.4g} s")
        dips.append(float(np.mean(table["cascode"][before]) - np.min(table["cascode"][after])))
        steps.append(float(np.max(np.abs(table["gain_out"][after] - np.mean(table["gain_out"][before])))))
    return {"cascode_dip_mv": max(dips) * 1e3, "gain_out_move_mv": max(steps) * 1e3}


# The compression bench's two levels, each read over the last 4 ns of its 8 ns,
# with the peak EMF of -30 and -10 dBm available from 50 ohm
COMPRESSION_WINDOWS = {"small": (6e-9, 10e-9), "large": (14e-9, 18e-9)}
COMPRESSION_EMF = {"small": 0.02, "large": 0.2}


def compression(folder):
    table = measure.read_table(folder / "compression.dat", ["source_volts", "output"])
    time = table["scale"]
    gains = {}
    for name, (start, stop) in COMPRESSION_WINDOWS.items():
        out = measure.tone_amplitude(time, table["output"], CENTRE, start, stop)
        source = measure.tone_amplitude(time, table["source_volts"], CENTRE, start, stop)
        if abs(source / COMPRESSION_EMF[name] - 1) > 0.01:
            raise measure.MeasureError(f"the {name} tone's EMF is {source:.4g} V where the row needs {COMPRESSION_EMF[name]:g} V")
        gains[name] = float(measure.db20(2 * out / source))
    return {"gain_small_db": gains["small"], "gain_large_db": gains["large"],
            "compression_db": gains["small"] - gains["large"]}


BENCHES = {"sp": sp, "noise": noise, "startup": startup, "tone": tone, "compression": compression, "steering": steering}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python -m umbar.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[0]](folder)
    except measure.MeasureError as error:
        print(f"post {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
