import pytest

from zidra.char import characterise, liberty


def test_leakage_above_zero_is_kept():
    assert characterise.leakage_power(4.4e-13, "zi_inv_1 A") == 4.4e-13


def test_leakage_just_inside_the_floor_reads_zero():
    assert characterise.leakage_power(-0.99*characterise.LEAKAGE_FLOOR, "zi_tie static") == 0.0


def test_leakage_just_past_the_floor_fails():
    with pytest.raises(liberty.LibertyError, match="flows back into the supply"):
        characterise.leakage_power(-1.01*characterise.LEAKAGE_FLOOR, "zi_tie static")
