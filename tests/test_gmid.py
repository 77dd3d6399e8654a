import itertools
import math

import numpy as np
import pytest

from blocks.uwb_lna import sizing
from furb.measure import ngspice
from furb.models import gmid

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
TABLES = list(itertools.product(gmid.DEVICES, gmid.LENGTHS, gmid.FINGERS, gmid.CORNERS, gmid.TEMPS))


@pytest.fixture(scope="session")
def tables(tmp_path_factory):
    """Every table, as make gmid builds them (18 ngspice runs, a few seconds on two cores)."""
    folder = tmp_path_factory.mktemp("gmid")
    written = gmid.build(folder, jobs=2)
    assert len(written) == len(TABLES)
    return folder


def operating_point(device, length, finger, vgs, multiplier=1.0, ng=1):
    """A direct ngspice op of one instance at vgs (source-referred), VDS 0.6 V, VSB 0, tt 27 degC."""
    sign = -1 if device.endswith("pmos") else 1
    inner = gmid.DEVICES[device]
    lines = ["gm/ID check", ".temp 27", f"Vg g 0 {sign * vgs:.6f}", f"Vd d 0 {sign * gmid.VDS}",
             f"X1 d g 0 0 {device} w={finger * ng:g}u l={length:g}u ng={ng} m={multiplier:.6f}",
             ".control", "set num_threads=1", "op"]
    for quantity in ("ids", "gm", "gmb", "gds"):
        lines += [f"let {quantity} = @n.x1.{inner}[{quantity}]", f'echo "{quantity} = $&{quantity}"']
    lines += [".endc", ".end"]
    found = ngspice.figures(ngspice.run(lines, {"mos": "mos_tt"}))
    return {quantity: ngspice.require(found, quantity) for quantity in ("ids", "gm", "gmb", "gds")}


def test_points_and_lengths_are_the_blocks():
    assert {corner: section for corner, section in gmid.CORNERS.items()} == \
        {corner: sections[0] for corner, sections in sizing.CORNERS.items()}
    assert gmid.TEMPS == sizing.TEMPS
    used = {size["l"] for size in sizing.SIZES.values() if isinstance(size, dict) and "l" in size}
    assert used | {0.13, 0.5, 1.0, 2.0} <= set(gmid.LENGTHS)
    assert gmid.REFERENCE_FINGER in gmid.FINGERS


def test_header_names_the_table(tables):
    path = gmid.table_path("sg13_lv_pmos", 0.5, "ss", -40, 5.0, tables)
    assert path.name == "sg13_lv_pmos_w5u_l0u5_ss_-40.csv"
    head = path.read_text().splitlines()[:13]
    for line in ("# device = sg13_lv_pmos", "# point = ss_-40", "# l_um = 0.5", "# finger_w_um = 5", "# vds_v = 0.6",
                 "# vsb_v = 0", ",".join(gmid.COLUMNS)):
        assert line in head


# (a) a device sized from the table against a second simulation
@pytest.mark.parametrize("device", list(gmid.DEVICES))
def test_sized_device_against_op(tables, device):
    gm, gm_id = 5e-3, 12.0
    sized = gmid.width_for_gm(device, 0.13, "tt", 27, gm_id, gm, folder=tables)
    # sized["fingers"] fingers of the reference finger in parallel: m scales every figure exactly, as ng does
    found = operating_point(device, 0.13, gmid.REFERENCE_FINGER, sized["vgs_v"], multiplier=sized["fingers"])
    print(f"{device}: w {sized['w_um']:.2f} um, vgs {sized['vgs_v']:.4f} V, gm {found['gm'] * 1e3:.4f} mS against "
          f"{gm * 1e3:g}, id {found['ids'] * 1e6:.2f} uA against {gm / gm_id * 1e6:.2f}")
    assert found["gm"] == pytest.approx(gm, rel=0.03)
    assert found["ids"] == pytest.approx(gm / gm_id, rel=0.03)
    # and back: the width and current give the table's small-signal figures
    back = gmid.small_signal(device, 0.13, "tt", 27, sized["w_um"], sized["id_a"], folder=tables)
    assert back["gm_s"] == pytest.approx(gm, rel=0.01)
    assert back["gm_id_per_v"] == pytest.approx(gm_id, rel=0.01)
    assert back["gds_s"] == pytest.approx(found["gds"], rel=0.03)
    assert back["gmb_s"] == pytest.approx(found["gmb"], rel=0.03)
    by_current = gmid.width_for_current(device, 0.13, "tt", 27, gm_id, gm / gm_id, folder=tables)
    assert by_current["w_um"] == pytest.approx(sized["w_um"], rel=1e-9)


# the per-um figures scale with the count of fingers, but not with the finger's width
@pytest.mark.parametrize("device", list(gmid.DEVICES))
def test_per_um_figures_follow_the_finger(tables, device):
    vgs = 0.5
    table = {finger: gmid.load(device, 0.13, "tt", 27, finger, tables).at_vgs(vgs) for finger in (10.0, 5.0)}
    three = operating_point(device, 0.13, 10.0, vgs, ng=3)
    narrow = operating_point(device, 0.13, 5.0, vgs)
    assert three["ids"] / 30 == pytest.approx(table[10.0]["id_a_per_um"], rel=0.002)
    assert three["gm"] / 30 == pytest.approx(table[10.0]["gm_s_per_um"], rel=0.002)
    assert narrow["ids"] / 5 == pytest.approx(table[5.0]["id_a_per_um"], rel=0.002)
    ratio = table[5.0]["id_a_per_um"] / table[10.0]["id_a_per_um"]
    density = {finger: gmid.density(device, 0.13, "tt", 27, 12.0, finger, tables) for finger in (10.0, 5.0)}
    print(f"{device}: id per um of a 5 um finger over a 10 um one {ratio:.3f} at vgs {vgs} V, "
          f"{density[5.0] / density[10.0]:.3f} at gm/ID 12 /V")
    if device == "sg13_lv_nmos":
        # the kit's nmos: a narrower finger carries less per um, so a table belongs to its finger
        assert ratio < 0.9
        assert density[5.0] / density[10.0] < 0.97


# fT's capacitance is the whole gate's: the table's cgg against the gate current of an AC run at 1 MHz
@pytest.mark.parametrize("device", list(gmid.DEVICES))
def test_cgg_is_the_whole_gate_capacitance(tables, device):
    sign = -1 if device.endswith("pmos") else 1
    row = gmid.load(device, 0.13, "tt", 27, folder=tables).at_vgs(0.6)
    lines = ["gate capacitance", ".temp 27", f"Vg g 0 dc {sign * 0.6} ac 1", f"Vd d 0 {sign * gmid.VDS}",
             f"X1 d g 0 0 {device} w=10u l=0.13u ng=1", ".control", "set num_threads=1", "ac lin 1 1e6 1e6",
             "let cgg = -imag(i(vg)) / (2 * pi * 1e6)", 'echo "cgg = $&cgg"', ".endc", ".end"]
    found = ngspice.require(ngspice.figures(ngspice.run(lines, {"mos": "mos_tt"})), "cgg")
    assert found == pytest.approx(row["cgg_f_per_um"] * 10, rel=0.005)
    assert row["ft_hz"] == pytest.approx(row["gm_s_per_um"] / (2 * math.pi * row["cgg_f_per_um"]), rel=1e-3)


# (b) gm/ID falls with VGS above threshold on every table
def test_gm_id_falls_above_threshold(tables):
    for device, length, finger, corner, temp in TABLES:
        table = gmid.load(device, length, corner, temp, finger, tables)
        columns = table.columns
        above = columns["vgs_v"] >= columns["vth_v"]
        assert above.sum() > 100
        assert np.all(np.diff(columns["gm_id_per_v"][above]) < 0), table
        # and the monotone part starts at or below threshold, at the peak
        assert columns["vgs_v"][table.monotone.start] < columns["vth_v"][table.monotone.start], table
        assert table.gm_id_range()[1] == pytest.approx(columns["gm_id_per_v"].max(), rel=1e-9), table


# (c) out-of-range and unknown requests
@pytest.mark.parametrize("call, message", [
    (lambda folder: gmid.density("sg13_lv_nmos", 0.13, "tt", 27, 40.0, folder=folder),
     "40 /V above the table's weak-inversion end 28.04"),
    (lambda folder: gmid.density("sg13_lv_nmos", 0.13, "tt", 27, 1.0, folder=folder),
     "1 /V below the table's strong-inversion end 1.9"),
    (lambda folder: gmid.density("sg13_lv_nmos", 0.2, "tt", 27, 12.0, folder=folder), "unknown length 0.2"),
    (lambda folder: gmid.density("sg13_lv_nmos", 0.13, "sf", 27, 12.0, folder=folder), "unknown corner 'sf'"),
    (lambda folder: gmid.density("sg13_lv_nmos", 0.13, "tt", 25, 12.0, folder=folder), "unknown temperature 25"),
    (lambda folder: gmid.density("sg13_hv_nmos", 0.13, "tt", 27, 12.0, folder=folder), "unknown device"),
    (lambda folder: gmid.density("sg13_lv_nmos", 0.13, "tt", 27, 12.0, finger=3.0, folder=folder),
     "unknown finger width 3"),
    (lambda folder: gmid.width_for_gm("sg13_lv_pmos", 0.5, "ff", 125, 12.0, -1e-3, folder=folder),
     "gm -0.001 must be a positive"),
    (lambda folder: gmid.width_for_current("sg13_lv_pmos", 0.5, "ff", 125, 12.0, 0.0, folder=folder),
     "current 0.0 must be a positive"),
    (lambda folder: gmid.small_signal("sg13_lv_nmos", 0.13, "tt", 27, 10.0, 1.0, folder=folder),
     "above the table's strong-inversion end"),
    (lambda folder: gmid.small_signal("sg13_lv_nmos", 0.13, "tt", 27, 10.0, 1e-15, folder=folder),
     "below the table's weak-inversion end"),
])
def test_refusals(tables, call, message):
    with pytest.raises(ValueError, match=message):
        call(tables)


def test_ends_of_the_range_are_accepted(tables):
    low, high = gmid.load("sg13_lv_nmos", 0.13, "tt", 27, folder=tables).gm_id_range()
    for value in (low, high):
        assert gmid.width_for_gm("sg13_lv_nmos", 0.13, "tt", 27, value, 1e-3, folder=tables)["w_um"] > 0


# (d) a missing or garbled table file
def _copy(tables, tmp_path):
    source = gmid.table_path("sg13_lv_nmos", 0.13, "tt", 27, folder=tables)
    target = gmid.table_path("sg13_lv_nmos", 0.13, "tt", 27, folder=tmp_path)
    return source.read_text(), target


def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.TableError, match="no gm/ID table for sg13_lv_nmos l=0.13 um .* `make gmid`"):
        gmid.density("sg13_lv_nmos", 0.13, "tt", 27, 12.0, folder=tmp_path)


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("0.005,", "0.005;", 1), "garbled row"),
    (lambda text: "\n".join(text.splitlines()[:100]) + "\n", r"87 rows, expected 241"),
    (lambda text: text.replace("# point = tt_27", "# point = ff_125"), "header point = ff_125, expected tt_27"),
    (lambda text: text.replace("# vds_v = 0.6\n", ""), "header lacks vds_v"),
    (lambda text: text.replace("gm_id_per_v", "gmid"), "expected the column row"),
    (lambda text: "", "no column row"),
    (lambda text: text.rsplit("\n", 2)[0] + "\n" + ",".join(["1.2"] + ["nan"] * 8) + "\n", "garbled row"),
])
def test_garbled_table_fails(tables, tmp_path, garble, message):
    text, target = _copy(tables, tmp_path)
    target.write_text(garble(text))
    with pytest.raises(gmid.TableError, match=message):
        gmid.density("sg13_lv_nmos", 0.13, "tt", 27, 12.0, folder=tmp_path)


# (e) weak inversion by hand: gm/ID tends to 1/(n kT/q), never past q/kT
def test_weak_inversion_slope(tables):
    thermal = BOLTZMANN * (27 + 273.15) / CHARGE
    for device, length, finger, corner, temp in TABLES:
        if temp != 27:
            continue
        largest = gmid.load(device, length, corner, temp, finger, tables).gm_id_range()[1]
        assert largest < 1 / thermal
        assert 1.1 <= 1 / (largest * thermal) <= 1.8
    largest = gmid.load("sg13_lv_nmos", 0.13, "tt", 27, folder=tables).gm_id_range()[1]
    print(f"nmos l=0.13 tt 27: largest gm/ID {largest:.2f} /V, n = {1 / (largest * thermal):.3f}, "
          f"q/kT {1 / thermal:.2f} /V")
