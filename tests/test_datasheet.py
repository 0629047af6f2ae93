import math
from pathlib import Path

import pytest

from umbar import datasheet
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
