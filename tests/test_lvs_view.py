import re
from pathlib import Path

import klayout.db as db
import pytest

from furb import grid
from furb.cell import Cell, Device
from furb.draw import Box
from furb.kit import KitError, load
from furb.views import lvs
from tests.cases.fake_kit import copy_kit

# KIT FORMS
# model: prefix, kit device and the symbol that gives them
EXPECTED = {
    "sg13_lv_nmos": ("M", "sg13_lv_nmos", "sg13_lv_nmos.sym"),
    "sg13_lv_pmos": ("M", "sg13_lv_pmos", "sg13_lv_pmos.sym"),
    "rppd": ("R", "rppd", "rppd.sym"),
    "rsil": ("R", "rsil", "rsil.sym"),
    "cap_cmim": ("C", "cap_cmim", "cap_cmim.sym"),
    "inductor2": ("L", "inductor", "inductor.sym"),
    "inductor3": ("L", "inductor3", "inductor3.sym"),
}

# one grid cell of each primitive kind that holds devices
KINDS = ["nmos_w2u_l130n_nf4_r0u5", "pmos_w8u_l130n_nf8_r0u5", "mirror_nmos_w4u_l4u_nf2_1x4_row1_r0u5",
         "pair_pmos_w4u_l1u_nf2_r1u", "rppd_w1u_l10u_n4_ser_dum", "rsil_w2u_l100u_n1_ser",
         "cmim_w7u_l7u_2x1_apart", "ind2_w8u_s2u1_d60u_n1"]

SI = {"": 1.0, "u": 1e-6, "n": 1e-9, "k": 1e3}


def si(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([unk]?)", text)
    assert match, text
    return float(match.group(1)) * SI[match.group(2)]


def parse(line):
    words = line.split()
    params = dict(word.split("=", 1) for word in words if "=" in word and not word.startswith("$"))
    rest = [word for word in words[1:] if "=" not in word]
    return words[0], rest, params


def test_table_follows_the_kit_symbols():
    folder = load().root / lvs.SYMBOLS
    assert set(lvs.FORMS) == set(EXPECTED)
    for model, (prefix, device, symbol) in EXPECTED.items():
        text = (folder / symbol).read_text()
        layout = re.search(r'^lvs_format="(.*)"$', text, re.MULTILINE).group(1)
        form = lvs.FORMS[model]
        assert layout.startswith(f"{prefix}@name @pinlist") and form.prefix == prefix
        assert form.device == device
        assert re.search(rf"^(model|device)={device}$", text, re.MULTILINE), symbol
        written = re.findall(r"(\w+)=@\w+", layout.split("]")[-1])
        assert written == list(form.parameters) + ["m"], symbol


@pytest.mark.parametrize("name", KINDS)
def test_form_of_each_kind(built, name):
    _, cells = built
    cell = cells[name]
    lines = cell.lvs_spice().splitlines()
    assert lines[1] == f".subckt {name} {' '.join(cell.port_names)}" and lines[-1] == f".ends {name}"
    body = lines[2:-1]
    assert len(body) == len(cell.devices)
    for line, device in zip(body, cell.devices):
        if len(set(device.nets)) == 1 and EXPECTED[device.model][0] == "R":
            assert line == f"* R{device.name}: {device.model} with every terminal on {device.nets[0]}, left out"
            continue
        prefix, kit_device, _ = EXPECTED[device.model]
        first, rest, params = parse(line)
        assert first == prefix + device.name
        if prefix == "R":
            assert rest[:2] == device.nets[:2] and f"$SUB={device.nets[2]}" in line
            assert rest[3] == f"$[{kit_device}]"
            assert si(rest[2]) > 0
        else:
            assert rest == device.nets + [kit_device]
        assert list(params) == list(device.params) + ["m"] and params["m"] == "1"
        for key, value in device.params.items():
            assert si(params[key]) == pytest.approx(si(str(value)), rel=1e-12), (key, line)


def test_dummy_resistors_left_out(built):
    # the kit's deck drops a resistor with every terminal on one net from the layout, so the view does too
    _, cells = built
    cell = cells["rppd_w1u_l10u_n4_ser_dum"]
    dummies = [device for device in cell.devices if len(set(device.nets)) == 1]
    assert len(dummies) == 2
    lines = cell.lvs_spice().splitlines()
    assert sum(line.startswith("R") for line in lines) == len(cell.devices) - 2
    for device in dummies:
        assert f"* R{device.name}: rppd with every terminal on SUB, left out" in lines
    # a resistor whose ends differ is written even with its body on one of them
    odd = _cell("rppd", ["A", "SUB", "SUB"], {"w": "1u", "l": "2u", "b": 0})
    assert any(line.startswith("RX1 A SUB ") for line in odd.lvs_spice().splitlines())


def test_mos_line_in_full(built):
    _, cells = built
    assert cells["nmos_w2u_l130n_nf4_r0u5"].lvs_spice().splitlines()[2] == \
        "MM1 D G S B sg13_lv_nmos w=2u l=0.13u ng=4 m=1"


def test_resistance_as_the_symbol_gives_it(built):
    _, cells = built
    _, rest, _ = parse(cells["rppd_w1u_l2u_n1_ser"].lvs_spice().splitlines()[2])
    # rppd.sym: 70e-6 / w + 260 (b + 1) l / (w + 6 nm), here at w = 1 um, l = 2 um, b = 0
    assert si(rest[2]) == pytest.approx(70.0 + 260.0 * 2.0 / 1.006, rel=1e-4)


def _cell(model, nets, params):
    cell = Cell(load(), "odd")
    cell.add_device(Device("X1", model, nets, params))
    return cell


def test_unknown_device_fails():
    with pytest.raises(ValueError, match="X1 is a rhigh, for which the LVS view has no form"):
        _cell("rhigh", ["A", "B", "SUB"], {"w": "1u", "l": "2u", "b": 0}).lvs_spice()


@pytest.mark.parametrize("nets, params, words", [
    (["D", "G", "S", "B"], {"w": "1u", "l": "0.13u", "ng": 1, "m": 2}, "carries m="),
    (["D", "G", "S", "B"], {"w": "1u", "l": "0.13u"}, "missing ng"),
    (["D", "G", "S", "B"], {"w": "1u", "l": "0.13u", "ng": 1, "nf": 1}, "unknown nf"),
    (["D", "G", "S"], {"w": "1u", "l": "0.13u", "ng": 1}, "has 3 nets, the kit's symbol 4"),
    (["D", "G", "S", "B"], {"w": "1um", "l": "0.13u", "ng": 1}, "w=1um is no length"),
])
def test_garbled_device_fails(nets, params, words):
    with pytest.raises(ValueError, match=words):
        _cell("sg13_lv_nmos", nets, params).lvs_spice()


def test_missing_symbol_fails(tmp_path):
    copy_kit(tmp_path)
    cell = Cell(load(pdk_root=str(tmp_path)), "odd")
    cell.add_device(Device("R1", "rppd", ["A", "B", "SUB"], {"w": "1u", "l": "2u", "b": 0}))
    with pytest.raises(KitError, match="rppd.sym"):
        cell.lvs_spice()


def test_garbled_value_expression_fails(tmp_path):
    root = copy_kit(tmp_path)
    folder = root / lvs.SYMBOLS
    folder.mkdir(parents=True)
    (folder / "rppd.sym").write_text('value=\\\\"expr_eng( __import__("os") )\\\\"\n')
    cell = Cell(load(pdk_root=str(tmp_path)), "odd")
    cell.add_device(Device("R1", "rppd", ["A", "B", "SUB"], {"w": "1u", "l": "2u", "b": 0}))
    with pytest.raises(KitError, match="more than arithmetic"):
        cell.lvs_spice()


# TEXT LABELS
@pytest.mark.parametrize("name", ["mirror_nmos_w4u_l4u_nf2_1x4_row1_r0u5", "cmim_w7u_l7u_2x1_apart",
                                  "rf_pad_s80u_m2"])
def test_every_port_labelled_on_pin_and_text(built, name):
    out, cells = built
    kit = load()
    layout = db.Layout()
    layout.read(str(out / "gds" / f"{name}.gds"))
    top = layout.top_cell()
    for port in cells[name].ports:
        for purpose in ("text", "pin"):
            index = layout.find_layer(*kit.layer(port.layer, purpose))
            assert index is not None, (port.name, purpose)
            places = [shape.text_pos for shape in top.shapes(index).each(db.Shapes.STexts)
                      if shape.text_string == port.name]
            assert len(places) == 1, (port.name, purpose)
            assert port.box.to_db().contains(places[0]), (port.name, purpose)


def test_port_on_a_layer_without_text_fails():
    cell = Cell(load(), "odd")
    with pytest.raises(KitError, match="port A of odd is on Activ, which has no text purpose"):
        cell.add_port("A", "Activ", Box(0, 0, 1000, 1000))


def test_every_grid_port_layer_has_a_text_purpose(built):
    _, cells = built
    layers = {port.layer for name in grid.names() for port in cells[name].ports}
    assert layers == {"Metal1", "Metal2", "Metal3", "Metal5", "TopMetal1", "TopMetal2"}
    for layer in layers:
        load().layer(layer, "text")


def test_committed_netlists_are_current(built):
    folder, cells = built
    committed = Path(__file__).resolve().parents[1] / "views" / "lvs"
    assert sorted(path.stem for path in committed.glob("*.cdl")) == sorted(cells)
    for name in cells:
        assert (committed / f"{name}.cdl").read_text() == (folder / "lvs" / f"{name}.cdl").read_text(), \
            f"views/lvs/{name}.cdl is stale: make update-views"
