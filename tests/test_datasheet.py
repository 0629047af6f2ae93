import math
from pathlib import Path

import numpy as np
import pytest

from umbar import datasheet, measure, post
from umbar.datasheet import Configuration, DatasheetError, Run

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


# WORST, TYPICAL AND SPREAD

@pytest.mark.parametrize("entries", [[("tt", 21.8), ("slow_cold", 17.5)], [("slow_cold", 17.5), ("tt", 21.8)]])
def test_worst_under_a_lower_limit_is_the_least(entries):
    assert datasheet.worst(entries, low=16) == ("slow_cold", 17.5)


@pytest.mark.parametrize("entries", [[("tt", -8.6), ("slow_cold", -7.7)], [("slow_cold", -7.7), ("tt", -8.6)]])
def test_worst_under_an_upper_limit_is_the_greatest(entries):
    assert datasheet.worst(entries, high=-6) == ("slow_cold", -7.7)


@pytest.mark.parametrize("entries, expected", [
    ([("tt", 10.5), ("fast", 13.8)], ("fast", 13.8)),
    ([("fast", 13.8), ("tt", 10.5)], ("fast", 13.8)),
    ([("tt", 10.1), ("fast", 13.5)], ("tt", 10.1)),
    ([("fast", 13.5), ("tt", 10.1)], ("tt", 10.1)),
])
def test_worst_in_a_window_is_nearest_a_bound(entries, expected):
    assert datasheet.worst(entries, low=10, high=14) == expected


def test_worst_outside_the_limit_beats_every_value_inside():
    assert datasheet.worst([("tt", 3.0), ("hot", 4.6), ("cold", 4.4)], high=4.5) == ("hot", 4.6)
    assert datasheet.worst([("tt", 12.0), ("hot", 9.0), ("cold", 14.5)], low=10, high=14) == ("hot", 9.0)


def test_worst_needs_values_and_a_limit():
    with pytest.raises(DatasheetError):
        datasheet.worst([], low=1)
    with pytest.raises(DatasheetError):
        datasheet.worst([("tt", 1.0)])


def test_typical_is_the_tt_corner_alone():
    entries = [("slow_cold", 17.5), ("tt", 21.8), ("tt sample 1", 20.0)]
    assert datasheet.typical(entries) == 21.8
    assert datasheet.typical([("tt sample 1", 20.0), ("fast_cold temp=85 vdd=1.08", 12.1)]) is None
    with pytest.raises(DatasheetError):
        datasheet.typical([("tt", 1.0), ("tt", 2.0)])


def test_spread_and_margin_in_sigmas():
    found = datasheet.spread([4.0, 1.0, 3.0, 2.0])
    assert (found.least, found.greatest, found.mean, found.count) == (1.0, 4.0, 2.5, 4)
    assert found.sigma == pytest.approx(math.sqrt(5 / 3))
    assert datasheet.sigma_margin(found, low=0) == pytest.approx(2.5 / math.sqrt(5 / 3))
    assert datasheet.sigma_margin(found, high=3) == pytest.approx(0.5 / math.sqrt(5 / 3))
    assert datasheet.sigma_margin(found, low=2, high=10) == pytest.approx(0.5 / math.sqrt(5 / 3))
    with pytest.raises(DatasheetError):
        datasheet.spread([1.0])


def test_summary_of_a_mismatch_row():
    row = {"name": "gain_step_mismatch", "min": 10, "max": 14, "unit": "dB"}
    entries = datasheet.read_values(CASES / "datasheet_values.csv")["gain_step_mismatch"]
    summary = datasheet.summarise(row, entries, "extracted layout", "met")
    assert summary.typical is None
    assert summary.worst == ("tt sample 2", 13.0)
    assert summary.spread.mean == pytest.approx(12.5)
    assert summary.spread.sigma == pytest.approx(0.5)
    assert summary.sigmas == pytest.approx(1.5 / 0.5)
    assert datasheet.summarise(row, [], "extracted layout", "").status == "not run"


def test_row_that_ran_without_a_value_keeps_its_status():
    row = {"name": "toggle", "figure": "tone.settle_ns", "max": 20, "unit": "ns", "stretch": True}
    summary = datasheet.summarise(row, [], "extracted layout", "not measured (stretch)")
    assert summary.status == "not measured (stretch)"
    assert datasheet.row_line(summary)[2] == "no value"
    assert datasheet.row_line(datasheet.summarise(row, [], "extracted layout", ""))[2] == "not run"


def test_worst_corner_for_a_plot_skips_samples_and_conditions():
    configuration = Configuration("signoff/case.toml", {
        "corner": [{"name": "tt"}, {"name": "slow_cold"}, {"name": "fast_cold"}],
        "spec": [{"name": "s21_high", "figure": "sp.s21_high_min_db", "min": 16}],
    })
    run = Run(configuration, Path("."), values={"s21_high": [
        ("tt", 21.8), ("slow_cold", 17.5), ("slow_cold sample 3", 17.0), ("fast_cold temp=85 vdd=1.08", 16.5)]})
    assert datasheet.worst_corner(run, "s21_high") == "slow_cold"
    run.values["s21_high"] = [("slow_cold", 22.0), ("tt", 21.8)]
    assert datasheet.worst_corner(run, "s21_high") is None


def test_albersheim_known_answers():
    assert datasheet.albersheim_snr_db(0.9, 1e-6) == pytest.approx(13.11, abs=0.01)
    assert datasheet.albersheim_snr_db(0.5, 1e-6) == pytest.approx(11.23, abs=0.01)
    with pytest.raises(DatasheetError):
        datasheet.albersheim_snr_db(1e-6, 0.9 + 0.2)


# RUN FILES

def test_values_file():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert values["s21_high"] == [("tt", 21.8), ("slow_cold", 17.5), ("fast_cold", 24.2)]
    assert values["gain_step_fast_hot"][1] == ("fast_cold temp=85 vdd=1.32", 12.0)
    assert datasheet.is_sample("tt sample 3") and not datasheet.is_sample("fast_cold temp=85 vdd=1.08")


def test_garbled_or_missing_values_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_values(CASES / "datasheet_values_garbled.csv")
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.read_values(tmp_path / "values.csv")
    (tmp_path / "header.csv").write_text("name,corner,figure\ns21_high,tt,21.8\n")
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_values(tmp_path / "header.csv")


def test_statuses_from_the_table():
    statuses = datasheet.read_statuses(CASES / "datasheet_table.md")
    assert statuses["High-gain S21, least over 6.0 to 7.5 GHz"] == "met"
    assert statuses["High-gain |delta|, greatest over 0.5 to 20 GHz (must stay below 1)"] == "met"
    assert statuses["Time for a 6.75 GHz tone to come within 1 dB of its final amplitude after a range toggle"] == "missed (stretch)"


def test_missing_main_run_names_its_file(tmp_path):
    with pytest.raises(DatasheetError, match="values.csv: no such file"):
        datasheet.generate({"umbar": tmp_path / "nothing"})


# LINEARITY

def test_linearity_record():
    note, rows = datasheet.read_linearity(CASES / "datasheet_linearity.csv")
    assert note.startswith("test record")
    assert [(row["range"], row["figure"], row["value"]) for row in rows] == [
        ("high", "p1db_dbm", -25.5), ("high", "p1db_model_dbm", -25.1), ("low", "iip3_dbm", -4.25)]


def test_linearity_missing_is_none_and_garbled_fails(tmp_path):
    assert datasheet.read_linearity(tmp_path / "linearity.csv") is None
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_linearity(CASES / "datasheet_linearity_garbled.csv")
    (tmp_path / "bare.csv").write_text("corner,range,figure,value,unit,source\ntt,high,p1db_dbm,-25.5,dBm,model\n")
    with pytest.raises(DatasheetError, match="comment"):
        datasheet.read_linearity(tmp_path / "bare.csv")
    (tmp_path / "figure.csv").write_text("# x\ncorner,range,figure,value,unit,source\ntt,high,oip3_dbm,1,dBm,model\n")
    with pytest.raises(DatasheetError, match="unknown figure"):
        datasheet.read_linearity(tmp_path / "figure.csv")


def test_linearity_figure_recorded_as_missing_stays_missing(tmp_path):
    record = "# x\ncorner,range,figure,value,unit,source\ntt,low,p1db_model_dbm,missing,dBm,model\ntt,low,p1db_dbm,-20.5,dBm,extracted layout\n"
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc/linearity.csv").write_text(record)
    assert [row["value"] for row in datasheet.read_linearity(tmp_path / "doc/linearity.csv")[1]] == [None, -20.5]
    text = datasheet.linearity_section(tmp_path)
    assert "| tt | low | 1 dB compression point, model (`p1db_model_dbm`) | missing (see `doc/linearity.md`) | model |" in text
    (tmp_path / "doc/linearity.csv").write_text(record.replace("missing", "n/a"))
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_linearity(tmp_path / "doc/linearity.csv")


def test_linearity_section_shows_the_record_or_says_it_is_missing(tmp_path):
    assert "is missing" in datasheet.linearity_section(tmp_path)
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc/linearity.csv").write_text((CASES / "datasheet_linearity.csv").read_text())
    text = datasheet.linearity_section(tmp_path)
    assert "| tt | low | input third-order intercept (`iip3_dbm`) | -4.250 dBm | extracted layout |" in text


# PRODUCT FILES

def test_coils_and_their_q():
    found = {name: (start, end, henries, ohms) for name, start, end, henries, ohms in datasheet.coil_rows(datasheet.COILS, ROOT)}
    assert set(found) == {"lgate", "ldegen", "lsecondary", "lprimary", "xpeak_input", "xpeak_gain"}
    assert found["lgate"][:2] == ("pad", "gate")
    assert found["xpeak_input"][:2] == ("vdd", "peak_input")
    for name, (_, _, henries, ohms) in found.items():
        quality = 2 * math.pi * 6.75e9 * henries / ohms
        assert quality == pytest.approx(15 if name == "lgate" else 10, rel=1e-3), name


def test_configurations_keep_every_row_with_its_file():
    found = datasheet.configurations(ROOT)
    assert found[0].path == "signoff/umbar.toml"
    assert found[-1].path == "signoff/umbar_core.toml"
    models = found[0]
    rows = {row["name"]: row for row in models.rows}
    assert rows["s21_high"]["file"] == "signoff/umbar.limits.toml"
    assert rows["s21_high_mismatch_slow"]["file"] == "signoff/umbar.toml"
    assert models.source(rows["boost"]) == "model"
    assert models.source(rows["s21_high"]) == "extracted layout"
    assert found[-1].source(found[-1].rows[0]) == "core extraction"


# TEMPLATE

def test_fill_needs_every_placeholder_and_every_value():
    assert datasheet.fill("a {{one}} b {{two}}", {"one": "1", "two": "2"}) == "a 1 b 2"
    with pytest.raises(DatasheetError, match="no value for two"):
        datasheet.fill("a {{one}} b {{two}}", {"one": "1"})
    with pytest.raises(DatasheetError, match="no place for three"):
        datasheet.fill("a {{one}}", {"one": "1", "three": "3"})


# PACKAGE

def write_package(root, resistances):
    (root / "benches").mkdir()
    lines = [f"R{name} {name} {name}_1 {value}" for name, value in resistances]
    (root / "benches/ground.sp").write_text("\n".join(lines) + "\nRboard supply board 0.4\n")


def test_bond_resistance_is_stated_once():
    assert datasheet.bond_ohms(ROOT) == pytest.approx(0.1)


def test_unequal_bonds_refuse_one_figure(tmp_path):
    write_package(tmp_path, [("vss_1", "0.1"), ("vdd_1", "0.2")])
    with pytest.raises(DatasheetError):
        datasheet.bond_ohms(tmp_path)


def test_package_without_bonds_fails(tmp_path):
    write_package(tmp_path, [])
    with pytest.raises(DatasheetError):
        datasheet.bond_ohms(tmp_path)


# RUN PROVENANCE

class Named:
    path = "signoff/umbar.toml"


def test_run_with_changed_sources_is_not_of_the_commit():
    run = Run(Named(), Path("build/signoff/umbar"), report={"verdict": "PASS"}, changed=["spice/umbar_bias.sp"])
    assert "differ from commit abc1234" in run.describe("abc1234")
    assert "sources of commit" not in run.describe("abc1234")


def test_run_with_unchanged_sources_is_of_the_commit():
    run = Run(Named(), Path("build/signoff/umbar"), report={"verdict": "PASS"})
    assert run.describe("abc1234") == "signoff run of signoff/umbar.toml on the sources of commit abc1234, verdict PASS"


# THREE RANGES

def test_pin_states_follow_the_decode():
    assert datasheet.pin_states() == [("low", "high", "high"), ("low", "low", "low"),
                                      ("high", "high", "attenuate"), ("high", "low", "attenuate")]
    lines = datasheet.pin_table().splitlines()
    assert lines[0] == "| `attenuate` | `range` | Range |"
    assert lines[2:] == ["| low | high | high |", "| low | low | low |",
                         "| high | high | attenuating |", "| high | low | attenuating |"]


def test_template_lists_every_pin_of_umbar():
    header = next(line for line in (ROOT / "spice/umbar.sp").read_text().splitlines() if line.startswith(".subckt umbar "))
    pins = header.split()[2:]
    assert "attenuate" in pins
    template = (ROOT / datasheet.TEMPLATE).read_text()
    for pin in pins:
        assert f"| `{pin}` |" in template, pin
    assert "both ranges" not in template and "two-range" not in template


def test_range_changes_from_both_drives():
    time = np.arange(16) * 1e-9
    # The range pin also falls at 11 ns under attenuate, which changes nothing
    range_drive = np.array([1.2, 1.2, 0, 0, 0, 0, 1.2, 1.2, 1.2, 1.2, 1.2, 0, 0, 0, 1.2, 1.2])
    attenuate_drive = np.array([0, 0, 0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2, 1.2, 1.2, 0, 0, 0, 0])
    first, changes = datasheet.range_changes(time, range_drive, attenuate_drive)
    assert first == "high"
    assert [name for _, name in changes] == ["low", "attenuate", "high", "attenuate", "low", "high"]
    assert [moment for moment, _ in changes] == pytest.approx([2e-9, 4e-9, 6e-9, 8e-9, 12e-9, 14e-9])
    assert tuple([first, *(name for _, name in changes)]) == post.STEERING_RANGES


def test_changes_text():
    assert datasheet.changes_text("high", [(40e-9, "low"), (80e-9, "attenuate"), (120.04e-9, "high")]) == (
        "The range starts high and changes to low at 40.0 ns, to attenuating at 80.0 ns and to high at 120.0 ns")
    assert datasheet.changes_text("low", [(5e-9, "attenuate")]) == "The range starts low and changes to attenuating at 5.0 ns"
    assert datasheet.changes_text("high", []) == "The range stays high"


def test_attenuating_range_has_no_wlan_sweep():
    assert datasheet.sweeps("attenuate") == ("low", "band", "wide")
    assert datasheet.sweeps("high") == datasheet.sweeps("low") == post.SWEEPS


def model_run(root, lines):
    configuration = Configuration("signoff/case.toml", {"corner": [{"name": "tt"}, {"name": "slow_cold"}]})
    log = root / "spec/model/tt/command.log"
    log.parent.mkdir(parents=True)
    log.write_text("\n".join(lines) + "\n")
    return Run(configuration, Path("."))


MODEL_LOG = [f"{figure.format(name)} = {value + offset}" for name, offset in (("high", 0), ("low", 100), ("attenuate", 200))
             for figure, value in zip(datasheet.MODEL_FIGURES, (1, 2, 3, 4, 5, 6))]


def test_sensitivity_section_has_the_attenuating_range(tmp_path):
    lines = datasheet.sensitivity_section(model_run(tmp_path, MODEL_LOG), tmp_path).splitlines()
    assert lines[0].startswith("| Corner | Range | Gain, model (dB) | Gain, chain .sp (dB) | Noise figure, model (dB) |")
    assert lines[2:] == ["| tt | high | 1.00 | 2.00 | 3.00 | 4.00 | 5.00 | 6.00 |",
                         "| tt | low | 101.00 | 102.00 | 103.00 | 104.00 | 105.00 | 106.00 |",
                         "| tt | attenuating | 201.00 | 202.00 | 203.00 | 204.00 | 205.00 | 206.00 |"]


def test_sensitivity_section_needs_every_attenuating_figure(tmp_path):
    lines = [line for line in MODEL_LOG if not line.startswith("floor_attenuate_dbm")]
    with pytest.raises(DatasheetError, match="no floor_attenuate_dbm"):
        datasheet.sensitivity_section(model_run(tmp_path, lines), tmp_path)


def test_attenuating_step_from_its_row():
    row = {"name": "gain_step_attenuate", "figure": "sp.step_attenuate_db", "min": 10, "max": 14, "unit": "dB"}
    configuration = Configuration("signoff/case.toml", {"spec": [row]})
    run = Run(configuration, Path("."), values={"gain_step_attenuate": [("slow_cold", 13.2), ("tt", 12.05)]})
    assert datasheet.step_text(run) == "10 to 14 dB under the low range (row `gain_step_attenuate`), 12.05 dB at tt in the run below"
    run.values = {}
    assert datasheet.step_text(run) == "10 to 14 dB under the low range (row `gain_step_attenuate`)"
    with pytest.raises(DatasheetError, match="no row gain_step_attenuate"):
        datasheet.step_text(Run(Configuration("signoff/case.toml", {}), Path("."), values={}))


def test_linearity_of_the_attenuating_range(tmp_path):
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc/linearity.csv").write_text((CASES / "datasheet_linearity.csv").read_text())
    assert datasheet.linearity_section(tmp_path).endswith("The record holds no figure of the attenuating range, so none is given here.")
    (tmp_path / "doc/linearity.csv").write_text(
        (CASES / "datasheet_linearity.csv").read_text() + "tt,attenuate,p1db_dbm,-8.7,dBm,extracted layout\n")
    text = datasheet.linearity_section(tmp_path)
    assert "| tt | attenuating | 1 dB compression point (`p1db_dbm`) | -8.700 dBm | extracted layout |" in text
    assert "holds no figure" not in text
    (tmp_path / "doc/linearity.csv").write_text("# x\ncorner,range,figure,value,unit,source\ntt,medium,p1db_dbm,1,dBm,model\n")
    with pytest.raises(DatasheetError, match="unknown range"):
        datasheet.read_linearity(tmp_path / "doc/linearity.csv")


def write_sweep(path, frequencies, s21):
    names = " ".join(f"{name} {name}" for name in measure.SPARAMETERS)
    rows = [f"{frequency:e} 0.1 0 {s21} 0 0.001 0 0.2 0" for frequency in frequencies]
    path.write_text(f"frequency {names}\n" + "\n".join(rows) + "\n")


def test_sparameter_and_stability_plots_read_three_ranges(tmp_path):
    configuration = Configuration("signoff/case.toml", {
        "corner": [{"name": "tt"}],
        "spec": [{"name": "s21_high", "min": 16}, {"name": "k_high", "min": 1}]})
    run = Run(configuration, Path("."), values={})
    folder = tmp_path / "spec/sp/tt"
    folder.mkdir(parents=True)
    spans = {"low": (0.5e9, 2e9), "wlan": (5.1e9, 5.9e9), "band": (5.9e9, 7.6e9), "wide": (2e9, 20e9)}
    for name, s21 in (("high", 10), ("low", 3), ("attenuate", 0.8)):
        for sweep in datasheet.sweeps(name):
            write_sweep(folder / f"sp_{name}_{sweep}.dat", np.linspace(*spans[sweep], 11), s21)
    assert datasheet.plot_sparameters(run, Path("s.png"), tmp_path) == [("tt", "-")]
    assert datasheet.plot_stability(run, Path("k.png"), tmp_path) == [("tt", "-")]
    assert (tmp_path / "s.png").stat().st_size > 0 and (tmp_path / "k.png").stat().st_size > 0
    assert not (folder / "sp_attenuate_wlan.dat").exists()
