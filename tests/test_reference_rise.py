import pytest

from furb.studies import reference_rise


def test_weak_inversion_reference_is_ptat():
    # in weak inversion I = n V_T ln(4) / R, so from 27 to 125 degC it rises as 398.15 K / 300.15 K
    room = reference_rise.current_ua("weak", "mos_tt", "res_typ", 27)
    hot = reference_rise.current_ua("weak", "mos_tt", "res_typ", 125)
    assert hot / room == pytest.approx(398.15 / 300.15, rel=0.05)


def test_unknown_inversion_fails():
    with pytest.raises(KeyError):
        reference_rise.deck("moderate", 27)
