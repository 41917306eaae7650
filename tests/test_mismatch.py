import math

import pytest

from puddle import mismatch

KIT = {"delvto": 0.0039, "factuo": 0.005, "dw": 4e-9, "dl": 2e-9}


def test_kit_coefficients_are_read():
    assert mismatch.kit_parameters() == pytest.approx(KIT)
    assert mismatch.kit_parameters("sg13g2_lv_pmos")["delvto"] == pytest.approx(0.0022)


def test_pelgrom_against_hand_value():
    # sqrt(2) * 3.9 mV um / sqrt(1.2 um2), for a 1.2 um by 1 um side
    assert mismatch.pelgrom_mv(0.6, 1.0, 2, KIT) == pytest.approx(5.035, abs=0.002)


def test_pair_sigma_against_hand_value():
    # per 0.6 um by 1 um unit: 5.0349 mV of threshold and 0.009493 of current over gm/Id 7.1
    per_unit = math.hypot(5.0349, 9.493 / 7.1)
    assert mismatch.pair_sigma_mv(0.6, 1.0, 2, 7.1, KIT) == pytest.approx(per_unit, rel=1e-3)
    assert mismatch.pair_sigma_mv(0.6, 1.0, 8, 7.1, KIT) == pytest.approx(per_unit / 2, rel=1e-3)


def test_sigma_falls_with_area():
    small = mismatch.pair_sigma_mv(0.6, 1.0, 2, 7.1, KIT)
    large = mismatch.pair_sigma_mv(0.6, 1.0, 4, 7.1, KIT)
    assert large < small


@pytest.mark.parametrize("arguments", [(0, 1.0, 2, 7.1), (0.6, -1.0, 2, 7.1), (0.6, 1.0, 2, 0), (0.6, 1.0, 0, 7.1)])
def test_bad_sizes_fail(arguments):
    with pytest.raises(mismatch.MismatchError):
        mismatch.pair_sigma_mv(*arguments, KIT)


def test_missing_library_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="missing"):
        mismatch.kit_parameters(path=tmp_path / "none.lib")


def test_library_without_a_term_fails(tmp_path):
    path = tmp_path / "short.lib"
    path.write_text(".param sg13g2_lv_nmos_delvto_mm = 0.0039\n")
    with pytest.raises(mismatch.MismatchError, match="factuo"):
        mismatch.kit_parameters(path=path)


def test_garbled_library_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text("".join(f".param sg13g2_lv_nmos_{term}_mm = 4x\n" for term in mismatch.TERMS))
    with pytest.raises(mismatch.MismatchError, match="not a number"):
        mismatch.kit_parameters(path=path)
