from pathlib import Path

import pytest

from umbar import coils

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def test_product_transformer():
    found = coils.check(ROOT / "spice/umbar_coils.sp")
    assert found["k"] == pytest.approx(0.8)
    assert found["n"] == pytest.approx(2.0, rel=1e-3)
    assert found["k_over_n"] <= 0.5
    assert found["l_secondary"] == pytest.approx(4 * found["l_primary"], rel=1e-3)


def test_parameters_and_either_order_in_k():
    found = coils.check(CASES / "coils_good_params.sp")
    assert found["primary"] == "lprimary"
    assert found["secondary"] == "lsecondary"
    assert found["k_over_n"] == pytest.approx(0.4)


@pytest.mark.parametrize("case", ["coils_reversed_dots.sp", "coils_secondary_reversed.sp"])
def test_reversed_dots_fail(case):
    with pytest.raises(coils.CoilError, match="dot"):
        coils.check(CASES / case)


def test_coupling_over_limit_fails():
    with pytest.raises(coils.CoilError, match="above 0.5"):
        coils.check(CASES / "coils_strong_coupling.sp")


def test_missing_subcircuit_fails(tmp_path):
    (tmp_path / "empty.sp").write_text("* nothing\n")
    with pytest.raises(coils.CoilError, match="no .subckt"):
        coils.check(tmp_path / "empty.sp")
