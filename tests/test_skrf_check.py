import numpy as np
import pytest

from furb.measure import ngspice, skrf_check


def test_noise_agrees_with_scikit_rf_at_tt():
    frequency, direct = skrf_check.noise_nf(skrf_check.SCHEMATIC, "tt", 27)
    rebuilt = skrf_check.skrf_nf_db(skrf_check.sp_noise(skrf_check.SCHEMATIC, "tt", 27))
    worst, where = skrf_check.worst_difference(frequency, direct, rebuilt)
    assert worst <= skrf_check.TOLERANCE_DB, f".noise and scikit-rf differ by {worst:.3f} dB at {where / 1e9:.1f} GHz"


def test_scikit_rf_of_a_known_two_port():
    # NFmin 2 dB at the optimum of 50 ohm: NF at 50 ohm is NFmin whatever Rn
    frequency = np.array([6e9])
    data = {"frequency": frequency, "s": np.zeros((1, 2, 2), complex), "nfmin_db": np.array([2.0]),
            "sopt": np.array([0j]), "rn": np.array([30.0])}
    assert skrf_check.skrf_nf_db(data)[0] == pytest.approx(2.0, abs=1e-6)
    # away from the optimum: F = Fmin + Rn / Gs |Ys - Yopt|^2 with Yopt = 1/100 ohm
    data["sopt"] = np.array([1 / 3 + 0j])
    factor = 10 ** 0.2 + 30.0 / (1 / 50) * abs(1 / 50 - 1 / 100) ** 2
    assert skrf_check.skrf_nf_db(data)[0] == pytest.approx(10 * np.log10(factor), abs=1e-6)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "sp.txt"
    path.write_text("1e9 0.1 x\n")
    with pytest.raises(ngspice.MeasureError, match="unreadable"):
        skrf_check._table(path, 8)
    with pytest.raises(ngspice.MeasureError, match="unreadable"):
        skrf_check._table(tmp_path / "none.txt", 8)


def test_short_table_fails(tmp_path):
    path = tmp_path / "sp.txt"
    np.savetxt(path, np.ones((10, 24)))
    with pytest.raises(ngspice.MeasureError, match="not 291 rows"):
        skrf_check._table(path, 8)
