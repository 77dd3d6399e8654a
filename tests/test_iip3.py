import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from blocks.uwb_lna import benches, design, sizing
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
# a second output beside RFOUT, read as a node, four times as cubic so that its intercept lies 6 dB lower
SECOND_CUBIC = -2.0  # A/V^3
CASE_NODES = {"rfout": "v(rfout)", "second": "v(second)"}
FIFTH = -4000.0  # A/V^5, its IM3 products 30 dB over the floor at the lower level
TOLERANCE_DB = 0.2
LOWER = iip3.LEVELS[0]

# the measurement's limits, written out so that a change to the module's own shows here
UNIFORM = 1e-3  # of the step
ON_BIN = 1e-6  # periods in the window
MARGIN_DB = 30.0


# ngspice's ^ in a B-source raises the magnitude of a negative base, so the odd powers are written as products
def _cubic(cubic):
    return f"{LINEAR:g} * v(rfin) + {cubic:g} * v(rfin) * v(rfin) * v(rfin)"


def _circuit(current, second=None):
    lines = [
        "Vtone1 tone1 0 sin(0 0 5.95g 0 0 0)",
        "Vtone2 tone2 tone1 sin(0 0 6.05g 0 0 0)",
        f"Rsource tone2 rfin {SOURCE_OHM:g}",
        f"Rterm rfin 0 {SOURCE_OHM:g}",
        f"Bdut 0 rfout i = {current}",
        f"Rload rfout 0 {LOAD_OHM:g}",
    ]
    if second:
        lines += [f"Bsecond 0 second i = {second}", f"Rsecond second 0 {LOAD_OHM:g}"]
    return lines


def _hand_iip3(cubic):
    amplitude_squared = 4 * LINEAR / (3 * abs(cubic))
    return 10 * math.log10(amplitude_squared / (2 * SOURCE_OHM) / 1e-3)


def _simulate(folder, title, circuit, nodes=None):
    """Run the deck in folder, as signoff does, so that wrdata writes there."""
    lines = [title, *circuit, ".control", "set num_threads=1", *iip3.control(nodes=nodes), ".endc", ".end"]
    (folder / "iip3.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "iip3.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    failed = re.search(r"^\s*Error\b.*$", done.stdout + done.stderr, re.MULTILINE | re.IGNORECASE)
    assert done.returncode == 0 and not failed, done.stdout[-400:] + done.stderr[-400:]
    return folder


def _post(folder, nodes=()):
    """The post script on folder, reading the given nodes; None leaves it its own default."""
    environment = {**os.environ, "SIGNOFF_DIR": str(folder)}
    arguments = [] if nodes is None else ["--nodes", *nodes]
    return subprocess.run([sys.executable, "-m", "furb.measure.iip3", *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def _write(path, times, values):
    path.write_text("".join(f"{time: .8e} {value: .8e} \n" for time, value in zip(times, values)))


@pytest.fixture(scope="module")
def cubic(tmp_path_factory):
    return _simulate(tmp_path_factory.mktemp("cubic"), "FURB iip3 check: cubic VCCS",
                     _circuit(_cubic(CUBIC), _cubic(SECOND_CUBIC)), CASE_NODES)


# SOURCE
def test_amplitude():
    assert iip3.amplitude(-30) == pytest.approx(0.02, rel=1e-12)
    assert iip3.amplitude(10) ** 2 / (8 * SOURCE_OHM) == pytest.approx(1e-2, rel=1e-12)


def test_control_window():
    lines = iip3.control([-30], settle=10e-9, step=5e-12)
    assert "alter @vtone1[sin] = [ 0 0.02 5.95e+09 0 0 0 ]" in lines
    assert "tran 5e-12 3e-08 1e-08 5e-12" in lines
    assert lines[-1] == "wrdata iip3_m30dbm.txt v(rfout)"


def test_control_nodes():
    lines = iip3.control([-30], nodes=CASE_NODES)
    assert lines[-4:] == ["linearize v(rfout) v(second)", "wrdata iip3_m30dbm.txt v(rfout)",
                          "wrdata iip3_m30dbm_rfout.txt v(rfout)", "wrdata iip3_m30dbm_second.txt v(second)"]


def test_bench_writes_every_node():
    """Each node the post script reads by default is written by the bench, from a net of the block."""
    deck = benches.DECKS["iip3.sp"]()
    nets = {word.lower() for line in design.build(sizing.SIZES).spice().split(".subckt uwb_lna ")[1]
            .split(".ends")[0].splitlines()[1:] for word in line.split()[1:-1]}
    for node, vector in iip3.NODES.items():
        for level in iip3.LEVELS:
            assert f"wrdata {iip3.data_name(level, node)} {vector}\n" in deck
        net = re.fullmatch(r"v\((?:xdut\.)?(\w+)\)", vector).group(1)
        assert net in nets, f"{node}: the block has no net {net}"


# CUBIC
def test_wrdata_format(cubic):
    first = (cubic / iip3.data_name(LOWER)).read_text().splitlines()[0]
    assert re.fullmatch(r" [-\d]\.\d{8}e[-+]\d\d [- ]\d\.\d{8}e[-+]\d\d ", first)
    times, _ = iip3.read_wrdata(cubic / iip3.data_name(LOWER))
    assert len(times) == round(iip3.WINDOW / iip3.STEP) + 1


def test_cubic_iip3(cubic):
    done = _post(cubic)
    assert done.returncode == 0, done.stderr
    found = ngspice.figures(done.stdout)
    assert ngspice.require(found, "floor_margin_db") >= MARGIN_DB
    expected = _hand_iip3(CUBIC)
    for name in ("iip3_dbm", "iip3_low_dbm", "iip3_high_dbm"):
        assert ngspice.require(found, name) == pytest.approx(expected, abs=TOLERANCE_DB), name
    for name in ("slope_db_db", "slope_low_db_db", "slope_high_db_db"):
        assert ngspice.require(found, name) == pytest.approx(3, abs=0.3), name


def test_cubic_node_iip3(cubic):
    done = _post(cubic, CASE_NODES)
    assert done.returncode == 0, done.stderr
    found = ngspice.figures(done.stdout)
    assert _hand_iip3(SECOND_CUBIC) == pytest.approx(_hand_iip3(CUBIC) - 6.02, abs=0.01)
    for node, cubic_term in (("rfout", CUBIC), ("second", SECOND_CUBIC)):
        assert ngspice.require(found, f"iip3_{node}_dbm") == pytest.approx(_hand_iip3(cubic_term), abs=TOLERANCE_DB)
    assert ngspice.require(found, "iip3_dbm") == pytest.approx(_hand_iip3(CUBIC), abs=TOLERANCE_DB)


def test_fifth_order_slope(tmp_path):
    folder = _simulate(tmp_path, "FURB iip3 check: fifth-order VCCS",
                       _circuit(f"{LINEAR:g} * v(rfin) + {FIFTH:g} * v(rfin) * v(rfin) * v(rfin) * v(rfin) * v(rfin)"))
    done = _post(folder)
    assert done.returncode != 0
    assert "iip3_dbm" not in done.stdout
    assert "IM3 slope" in done.stderr


# WINDOW CHECKS
def test_window_one_sample_short(cubic):
    times, values = iip3.read_wrdata(cubic / iip3.data_name(LOWER))
    with pytest.raises(MeasureError, match="window"):
        iip3.products(times[:-1], values[:-1])


def test_tone_off_bin(cubic):
    times, values = iip3.read_wrdata(cubic / iip3.data_name(LOWER))
    with pytest.raises(MeasureError, match="whole number"):
        iip3.products(times, values, tones=(5.96e9, 6.05e9))


def test_window_off_tone_bins():
    window = 21e-9
    times = np.arange(round(window / iip3.STEP) + 1) * iip3.STEP
    values = sum(np.cos(2 * np.pi * tone * times) for tone in iip3.TONES)
    with pytest.raises(MeasureError, match="whole number"):
        iip3.products(times, values, window=window)


def test_uneven_samples(cubic):
    times, values = iip3.read_wrdata(cubic / iip3.data_name(LOWER))
    times = times.copy()
    times[100] += 0.1 * iip3.STEP
    with pytest.raises(MeasureError, match="uniformly"):
        iip3.products(times, values)


# FILES
@pytest.mark.parametrize("damage", ["missing", "empty", "one column", "text", "nan"])
def test_damaged_file(cubic, tmp_path, damage):
    for level in iip3.LEVELS:
        (tmp_path / iip3.data_name(level)).write_text((cubic / iip3.data_name(level)).read_text())
    target = tmp_path / iip3.data_name(iip3.LEVELS[-1])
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
    assert done.returncode == 1 and done.stderr.startswith("iip3:")
    assert "iip3_dbm" not in done.stdout


@pytest.mark.parametrize("damage", ["missing", "empty", "text", "short"])
def test_damaged_node_file(cubic, tmp_path, damage):
    for name in [iip3.data_name(level, node) for level in iip3.LEVELS for node in (None, *CASE_NODES)]:
        (tmp_path / name).write_text((cubic / name).read_text())
    target = tmp_path / iip3.data_name(LOWER, "second")
    lines = target.read_text().splitlines()
    if damage == "missing":
        target.unlink()
    elif damage == "empty":
        target.write_text("")
    elif damage == "text":
        lines[50] = f"{lines[50].split()[0]} v(second)"
        target.write_text("\n".join(lines) + "\n")
    else:
        target.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError):
        iip3.assess(tmp_path, node="second")
    done = _post(tmp_path, CASE_NODES)
    assert done.returncode == 1
    assert done.stderr.startswith("iip3: node second:")
    found = ngspice.figures(done.stdout)
    assert "iip3_second_dbm" not in found and "iip3_rfout_dbm" in found
    assert ngspice.require(found, "iip3_dbm") == pytest.approx(_hand_iip3(CUBIC), abs=TOLERANCE_DB)


def test_default_nodes_are_the_benchs(cubic):
    done = _post(cubic, None)
    assert done.returncode == 1
    assert "iip3_dbm" in ngspice.figures(done.stdout)
    for node in iip3.NODES:
        if node not in CASE_NODES:
            assert f"iip3: node {node}: cannot read {cubic / iip3.data_name(LOWER, node)}" in done.stderr


@pytest.mark.parametrize("rows, reads", [(3, True), (2, False)])
def test_file_of_three_samples_is_the_least(tmp_path, rows, reads):
    path = tmp_path / "short.txt"
    _write(path, np.arange(rows) * iip3.STEP, np.ones(rows))
    if reads:
        times, _ = iip3.read_wrdata(path)
        assert len(times) == 3
    else:
        with pytest.raises(MeasureError, match="holds 2 samples"):
            iip3.read_wrdata(path)


def test_no_folder():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "-m", "furb.measure.iip3"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 2 and "SIGNOFF_DIR" in done.stderr


# SYNTHETIC TONES
def _grid():
    return np.arange(round(iip3.WINDOW / iip3.STEP) + 1) * iip3.STEP


def _products_db(level, intercepts, slopes):
    """IM3 power in dB of each side at level, for the given intercepts at the lower level and slopes."""
    return [slope * (level - LOWER) + 3 * LOWER - 2 * intercept for intercept, slope in zip(intercepts, slopes)]


def _record(level, intercepts, slopes=(3.0, 3.0), extra=()):
    """Two tones of gain 1 with their IM3 products, and extra cosines given as (frequency, dB)."""
    low, high = iip3.TONES
    times = _grid()
    fundamental = 10 ** (level / 20)
    values = fundamental * (np.cos(2 * np.pi * low * times) + np.cos(2 * np.pi * high * times))
    for product, power in zip((2 * low - high, 2 * high - low), _products_db(level, intercepts, slopes)):
        values += 10 ** (power / 20) * np.cos(2 * np.pi * product * times + 0.3)
    for frequency, power in extra:
        values += 10 ** (power / 20) * np.cos(2 * np.pi * frequency * times + 1.1)
    return times, values


def _synthetic(folder, intercepts, slopes=(3.0, 3.0), floor=None, node=None):
    """Both levels' records of the output or of a node; floor is (level, bin, dB under the weaker IM3 product) for
    one cosine on a floor bin."""
    for level in iip3.LEVELS:
        extra = []
        if floor and floor[0] == level:
            weaker = min(_products_db(level, intercepts, slopes))
            extra.append((floor[1] / iip3.WINDOW, weaker - floor[2]))
        _write(folder / iip3.data_name(level, node), *_record(level, intercepts, slopes, extra))
    return folder


@pytest.mark.parametrize("intercepts", [(-3.0, 1.5), (1.5, -3.0)])
def test_lower_pair_wins(tmp_path, intercepts):
    found = iip3.measure(_synthetic(tmp_path, intercepts))
    # wrdata's nine digits hold the weaker product to about 1e-4 of itself
    assert found["iip3_low_dbm"] == pytest.approx(intercepts[0], abs=1e-3)
    assert found["iip3_high_dbm"] == pytest.approx(intercepts[1], abs=1e-3)
    assert found["iip3_dbm"] == pytest.approx(-3.0, abs=1e-3)
    assert found["slope_db_db"] == pytest.approx(3.0, abs=1e-3)


@pytest.mark.parametrize("slope", [2.6, 3.4])
def test_synthetic_slope_off(tmp_path, slope):
    with pytest.raises(MeasureError, match="IM3 slope"):
        iip3.measure(_synthetic(tmp_path, (0.0, 0.0), (slope, slope)))


# WORST SLOPE
@pytest.mark.parametrize("slopes, worst", [((3.2, 2.95), 3.2), ((2.95, 3.2), 3.2), ((2.75, 3.2), 2.75),
                                           ((3.2, 2.75), 2.75)])
def test_worst_slope_either_side(tmp_path, slopes, worst):
    found = iip3.measure(_synthetic(tmp_path, (0.0, 0.0), slopes))
    assert found["slope_db_db"] == pytest.approx(worst, abs=1e-3)


@pytest.mark.parametrize("slopes", [(3.0, 3.31), (3.31, 3.0), (3.0, 2.69), (2.69, 3.0)])
def test_one_side_past_the_slope_tolerance(tmp_path, slopes):
    with pytest.raises(MeasureError, match="IM3 slope"):
        iip3.measure(_synthetic(tmp_path, (0.0, 0.0), slopes))


@pytest.mark.parametrize("slopes", [(3.0, 3.29), (2.71, 3.0)])
def test_one_side_within_the_slope_tolerance(tmp_path, slopes):
    iip3.measure(_synthetic(tmp_path, (0.0, 0.0), slopes))


# GRID LIMITS
def _two_tones(times):
    return sum(np.cos(2 * np.pi * tone * times) for tone in iip3.TONES)


@pytest.mark.parametrize("spread, uniform", [(0.99, True), (1.01, False)])
def test_sample_spacing_either_side_of_its_limit(spread, uniform):
    times = _grid()
    values = _two_tones(times)
    times[100] += spread * UNIFORM * iip3.STEP
    if uniform:
        iip3.products(times, values)
    else:
        with pytest.raises(MeasureError, match="uniformly"):
            iip3.products(times, values)


@pytest.mark.parametrize("offset, on_bin", [(0.99, True), (1.01, False)])
def test_frequency_either_side_of_the_bin_limit(offset, on_bin):
    times = _grid()
    frequency = (119 + offset * ON_BIN) / iip3.WINDOW
    if on_bin:
        assert iip3.spectrum(times, _two_tones(times), [frequency])[frequency] == pytest.approx(1.0, rel=1e-6)
    else:
        with pytest.raises(MeasureError, match="whole number"):
            iip3.spectrum(times, _two_tones(times), [frequency])


# FLOOR
def test_floor_bins_miss_every_odd_order_product():
    bins = [round(frequency * iip3.WINDOW) for frequency in iip3.floor_frequencies()]
    assert bins == list(range(100, 141, 2))
    low, high = (round(tone * iip3.WINDOW) for tone in iip3.TONES)
    products = {order * low - (order - 1) * high for order in range(-20, 21)}
    assert not products & set(bins)


def test_tones_on_adjacent_bins_leave_no_floor():
    with pytest.raises(MeasureError, match="no bin"):
        iip3.floor_frequencies(tones=(5.95e9, 6.0e9))


# a cosine on a floor bin either side of the margin, at each level, at both ends of the floor bins and beside a
# tone, with the weaker product on either side
@pytest.mark.parametrize("where, intercepts", [((iip3.LEVELS[0], 100), (-3.0, 1.5)),
                                               ((iip3.LEVELS[0], 118), (1.5, -3.0)),
                                               ((iip3.LEVELS[-1], 140), (-3.0, 1.5)),
                                               ((iip3.LEVELS[-1], 122), (1.5, -3.0))])
@pytest.mark.parametrize("under, passes", [(0.05, True), (-0.05, False)])
def test_floor_either_side_of_the_margin(tmp_path, where, intercepts, under, passes):
    folder = _synthetic(tmp_path, intercepts, floor=(*where, MARGIN_DB + under))
    if passes:
        found = iip3.measure(folder)
        assert found["floor_margin_db"] == pytest.approx(MARGIN_DB + under, abs=1e-3)
    else:
        with pytest.raises(MeasureError, match="FFT floor"):
            iip3.measure(folder)


def test_floor_past_the_margin_gives_no_value(tmp_path):
    done = _post(_synthetic(tmp_path, (-3.0, 1.5), floor=(LOWER, 110, MARGIN_DB - 1)))
    assert done.returncode == 1 and "FFT floor" in done.stderr
    assert "iip3_dbm" not in done.stdout


def test_good_folder_exits_zero(tmp_path):
    done = _post(_synthetic(tmp_path, (-3.0, 1.5)))
    assert done.returncode == 0, done.stderr
    assert ngspice.require(ngspice.figures(done.stdout), "iip3_dbm") == pytest.approx(-3.0, abs=1e-3)


# NODES
@pytest.mark.parametrize("intercepts", [(-7.0, 2.0), (2.0, -7.0)])
def test_unequal_node_intercepts(tmp_path, intercepts):
    _synthetic(tmp_path, (-3.0, 1.5))
    for node, value in zip(("n1d", "n2d"), intercepts):
        _synthetic(tmp_path, (value, value + 1.0), node=node)
    done = _post(tmp_path, ["n1d", "n2d"])
    assert done.returncode == 0, done.stderr
    found = ngspice.figures(done.stdout)
    assert ngspice.require(found, "iip3_n1d_dbm") == pytest.approx(intercepts[0], abs=1e-3)
    assert ngspice.require(found, "iip3_n2d_dbm") == pytest.approx(intercepts[1], abs=1e-3)
    assert ngspice.require(found, "iip3_dbm") == pytest.approx(-3.0, abs=1e-3)


@pytest.mark.parametrize("slope, gives", [(3.29, True), (3.31, False), (2.71, True), (2.69, False)])
def test_node_slope_either_side_of_the_tolerance(tmp_path, slope, gives):
    _synthetic(tmp_path, (-3.0, 1.5))
    _synthetic(tmp_path, (4.0, 4.0), (3.0, slope), node="n1d")
    done = _post(tmp_path, ["n1d"])
    assert done.returncode == 0, done.stderr
    found = ngspice.figures(done.stdout)
    assert ngspice.require(found, "iip3_dbm") == pytest.approx(-3.0, abs=1e-3)
    if gives:
        assert ngspice.require(found, "iip3_n1d_dbm") == pytest.approx(4.0, abs=1e-3)
    else:
        assert "iip3_n1d_dbm" not in found
        refused = [line for line in done.stdout.splitlines() if line.startswith("node n1d:")]
        assert refused == [f"node n1d: no intercept, IM3 slope 3.000 (low) and {slope:.3f} (high) dB/dB, not 3 +/- 0.3"]


def test_node_floor_past_the_margin(tmp_path):
    _synthetic(tmp_path, (-3.0, 1.5))
    _synthetic(tmp_path, (4.0, 4.0), floor=(LOWER, 110, MARGIN_DB - 0.05), node="n2d")
    done = _post(tmp_path, ["n2d"])
    assert done.returncode == 0, done.stderr
    assert "iip3_n2d_dbm" not in ngspice.figures(done.stdout)
    assert "node n2d: no intercept, at -40 dBm the FFT floor" in done.stdout


def test_block_refusal_keeps_the_nodes(tmp_path):
    """The block's own slope test still fails the run, and the nodes are printed before its reason."""
    _synthetic(tmp_path, (0.0, 0.0), (2.0, 2.0))
    _synthetic(tmp_path, (4.0, 4.0), node="n1d")
    done = _post(tmp_path, ["n1d"])
    assert done.returncode == 1
    assert done.stderr.startswith("iip3: IM3 slope 2.000 (low) and 2.000 (high)")
    found = ngspice.figures(done.stdout)
    assert "iip3_dbm" not in found
    assert ngspice.require(found, "iip3_n1d_dbm") == pytest.approx(4.0, abs=1e-3)
