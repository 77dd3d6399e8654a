import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from furb.measure import iip3, ngspice
from furb.measure.ngspice import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SOURCE_OHM = 50.0
LINEAR = 0.01  # A/V
LOAD_OHM = 1e3
# The 50 ohm termination matches the source, so each tone reaches the VCCS input with half the open-circuit
# amplitude and the available power is A^2 / (2 Rs) for an input amplitude A. The cubic intercept
# A^2 = 4 a1 / (3 a3) therefore gives IIP3 = 10 log10(A^2 / (2 Rs) / 1 mW) with no further correction.
CUBIC = -0.5  # A/V^3
FIFTH = -40.0  # A/V^5
TOLERANCE_DB = 0.2


# ngspice's ^ in a B-source raises the magnitude of a negative base, so the odd powers are written as products
def _circuit(current):
    return [
        "Vtone1 tone1 0 sin(0 0 5.95g 0 0 0)",
        "Vtone2 tone2 tone1 sin(0 0 6.05g 0 0 0)",
        f"Rsource tone2 rfin {SOURCE_OHM:g}",
        f"Rterm rfin 0 {SOURCE_OHM:g}",
        f"Bdut 0 rfout i = {current}",
        f"Rload rfout 0 {LOAD_OHM:g}",
    ]


def _simulate(folder, title, circuit):
    """Run the deck in folder, as signoff does, so that wrdata writes there."""
    lines = [title, *circuit, ".control", "set num_threads=1", *iip3.control(), ".endc", ".end"]
    (folder / "iip3.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "iip3.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    failed = re.search(r"^\s*Error\b.*$", done.stdout + done.stderr, re.MULTILINE | re.IGNORECASE)
    assert done.returncode == 0 and not failed, done.stdout[-400:] + done.stderr[-400:]
    return folder


def _post(folder):
    environment = {**os.environ, "SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, "-m", "furb.measure.iip3"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def _write(path, times, values):
    path.write_text("".join(f"{time: .8e} {value: .8e} \n" for time, value in zip(times, values)))


@pytest.fixture(scope="module")
def cubic(tmp_path_factory):
    return _simulate(tmp_path_factory.mktemp("cubic"), "FURB iip3 check: cubic VCCS",
                     _circuit(f"{LINEAR:g} * v(rfin) + {CUBIC:g} * v(rfin) * v(rfin) * v(rfin)"))


# SOURCE
def test_amplitude():
    assert iip3.amplitude(-30) == pytest.approx(0.02, rel=1e-12)
    assert iip3.amplitude(10) ** 2 / (8 * SOURCE_OHM) == pytest.approx(1e-2, rel=1e-12)


def test_control_window():
    lines = iip3.control([-30], settle=10e-9, step=5e-12)
    assert "alter @vtone1[sin] = [ 0 0.02 5.95e+09 0 0 0 ]" in lines
    assert "tran 5e-12 3e-08 1e-08 5e-12" in lines
    assert lines[-1] == "wrdata iip3_m30dbm.txt v(rfout)"


# CUBIC
def test_wrdata_format(cubic):
    first = (cubic / iip3.data_name(-30)).read_text().splitlines()[0]
    assert re.fullmatch(r" [-\d]\.\d{8}e[-+]\d\d [- ]\d\.\d{8}e[-+]\d\d ", first)
    times, _ = iip3.read_wrdata(cubic / iip3.data_name(-30))
    assert len(times) == round(iip3.WINDOW / iip3.STEP) + 1


def test_cubic_iip3(cubic):
    done = _post(cubic)
    assert done.returncode == 0, done.stderr
    found = ngspice.figures(done.stdout)
    amplitude_squared = 4 * LINEAR / (3 * abs(CUBIC))
    expected = 10 * math.log10(amplitude_squared / (2 * SOURCE_OHM) / 1e-3)
    for name in ("iip3_dbm", "iip3_low_dbm", "iip3_high_dbm"):
        assert ngspice.require(found, name) == pytest.approx(expected, abs=TOLERANCE_DB), name
    for name in ("slope_db_db", "slope_low_db_db", "slope_high_db_db"):
        assert ngspice.require(found, name) == pytest.approx(3, abs=0.3), name


def test_fifth_order_slope(tmp_path):
    folder = _simulate(tmp_path, "FURB iip3 check: fifth-order VCCS",
                       _circuit(f"{LINEAR:g} * v(rfin) + {FIFTH:g} * v(rfin) * v(rfin) * v(rfin) * v(rfin) * v(rfin)"))
    done = _post(folder)
    assert done.returncode != 0
    assert "iip3_dbm" not in done.stdout
    assert "IM3 slope" in done.stderr


# WINDOW CHECKS
def test_window_one_sample_short(cubic):
    times, values = iip3.read_wrdata(cubic / iip3.data_name(-30))
    with pytest.raises(MeasureError, match="window"):
        iip3.products(times[:-1], values[:-1])


def test_tone_off_bin(cubic):
    times, values = iip3.read_wrdata(cubic / iip3.data_name(-30))
    with pytest.raises(MeasureError, match="whole number"):
        iip3.products(times, values, tones=(5.96e9, 6.05e9))


def test_window_off_tone_bins():
    window = 21e-9
    times = np.arange(round(window / iip3.STEP) + 1) * iip3.STEP
    values = sum(np.cos(2 * np.pi * tone * times) for tone in iip3.TONES)
    with pytest.raises(MeasureError, match="whole number"):
        iip3.products(times, values, window=window)


def test_uneven_samples(cubic):
    times, values = iip3.read_wrdata(cubic / iip3.data_name(-30))
    times = times.copy()
    times[100] += 0.1 * iip3.STEP
    with pytest.raises(MeasureError, match="uniformly"):
        iip3.products(times, values)


# FILES
@pytest.mark.parametrize("damage", ["missing", "empty", "one column", "text", "nan"])
def test_damaged_file(cubic, tmp_path, damage):
    for level in iip3.LEVELS:
        (tmp_path / iip3.data_name(level)).write_text((cubic / iip3.data_name(level)).read_text())
    target = tmp_path / iip3.data_name(-25)
    lines = target.read_text().splitlines()
    if damage == "missing":
        target.unlink()
    elif damage == "empty":
        target.write_text("")
    else:
        time = lines[50].split()[0]
        lines[50] = {"one column": time, "text": f"{time} v(rfout)", "nan": f"{time} nan"}[damage]
        target.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        iip3.measure(tmp_path)
    done = _post(tmp_path)
    assert done.returncode != 0 and done.stderr.startswith("iip3:")
    assert "iip3_dbm" not in done.stdout


def test_no_folder():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "-m", "furb.measure.iip3"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr


# SYNTHETIC TONES
def _synthetic(folder, intercepts, slope=3.0):
    """Two-tone records with the IM3 products of the given lower and upper intercepts (dBm, gain 1)."""
    low, high = iip3.TONES
    times = np.arange(round(iip3.WINDOW / iip3.STEP) + 1) * iip3.STEP
    for level in iip3.LEVELS:
        fundamental = 10 ** (level / 20)
        values = fundamental * (np.cos(2 * np.pi * low * times) + np.cos(2 * np.pi * high * times))
        for product, intercept in zip((2 * low - high, 2 * high - low), intercepts):
            rise = slope * (level - iip3.LEVELS[0]) + iip3.LEVELS[0] - 2 * (intercept - iip3.LEVELS[0])
            values += 10 ** (rise / 20) * np.cos(2 * np.pi * product * times + 0.3)
        _write(folder / iip3.data_name(level), times, values)
    return folder


@pytest.mark.parametrize("intercepts", [(-3.0, 1.5), (1.5, -3.0)])
def test_lower_pair_wins(tmp_path, intercepts):
    found = iip3.measure(_synthetic(tmp_path, intercepts))
    assert found["iip3_low_dbm"] == pytest.approx(intercepts[0], abs=1e-6)
    assert found["iip3_high_dbm"] == pytest.approx(intercepts[1], abs=1e-6)
    assert found["iip3_dbm"] == pytest.approx(-3.0, abs=1e-6)
    assert found["slope_db_db"] == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("slope", [2.6, 3.4])
def test_synthetic_slope_off(tmp_path, slope):
    with pytest.raises(MeasureError, match="IM3 slope"):
        iip3.measure(_synthetic(tmp_path, (0.0, 0.0), slope))
