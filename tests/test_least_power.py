import pytest

from furb.studies import least_power


def _entry(gain, nf, iip3, met):
    return {"gain_min_db": gain, "nf_max_db": nf, "iip3_dbm": iip3, "met": met}


def test_least_iip3_takes_the_least_and_refuses_a_missing_value():
    assert least_power.least_iip3({"a": -12.0, "b": -15.0}) == -15.0
    assert least_power.least_iip3({"a": -15.0, "b": -12.0}) == -15.0
    assert least_power.least_iip3({"a": -12.0, "b": None}) is None
    with pytest.raises(least_power.StudyError):
        least_power.least_iip3({})


@pytest.mark.parametrize("iip3, met", [(-10.0, True), (-10.01, False), (None, False)])
def test_iip3_row_edge(iip3, met):
    assert least_power.rows_met({"gain_min_db": 6.0, "nf_max_db": 5.51}, iip3) == {"gain": True, "nf": False,
                                                                                    "iip3": met}


@pytest.mark.parametrize("order", [(2.0, 3.0), (3.0, 2.0)])
def test_least_budget_in_either_order(order):
    met = {"gain": True, "nf": False, "iip3": False}
    missed = {"gain": False, "nf": False, "iip3": False}
    results = {order[0]: {"entries": [_entry(6.1, 9, None, met)]}, order[1]: {"entries": [_entry(6.2, 9, None, met)]},
               1.5: {"entries": [_entry(4.0, 9, None, missed)]}}
    assert least_power.least_budget(results, "gain") == 2.0
    assert least_power.least_budget(results, "iip3") is None


def test_summary_says_not_met():
    missed = {"gain": False, "nf": False, "iip3": False}
    results = {1.5: {"entries": [_entry(4.0, 9, None, missed)], "nf_met": False},
               3.0: {"entries": [_entry(5.0, 8, -12.0, missed)], "nf_met": False}}
    assert least_power.summary(results) == ["gain: not met up to 3 mW", "nf: not met up to 3 mW",
                                            "iip3: not met up to 3 mW"]
