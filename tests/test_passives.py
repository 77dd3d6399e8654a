import pytest

from furb import benches, grid
from furb.primitives.capacitor import cmim_array
from furb.primitives.resistor import rppd_array, rsil_array

RESISTORS = [rppd_array, rsil_array]


@pytest.mark.parametrize("primitive", RESISTORS)
@pytest.mark.parametrize("connect, ports", [
    ("series", ["A", "B", "SUB"]), ("parallel", ["A", "B", "SUB"]), ("separate", ["A0", "B0", "A1", "B1", "SUB"]),
])
def test_resistor_ports(primitive, connect, ports):
    assert primitive("ports", 1.0, 2.0, 2, connect).port_names == ports


def test_series_chain_alternates_ends():
    cell = rppd_array("chain", 1.0, 2.0, 3, "series", dummies=True)
    nets = [device.nets for device in cell.devices]
    assert nets == [["A", "N0", "SUB"], ["N1", "N0", "SUB"], ["N1", "B", "SUB"],
                    ["SUB", "SUB", "SUB"], ["SUB", "SUB", "SUB"]]


@pytest.mark.parametrize("primitive, kind", [(rppd_array, "rppd"), (rsil_array, "rsil")])
@pytest.mark.parametrize("args, kwargs, words", [
    ((0.495, 2.0, 1, "series"), {}, "minW"),
    ((1.0, 0.495, 1, "series"), {}, "minL"),
    ((1.0, 2.0, 0, "series"), {}, "units = 0 is under 1"),
    ((1.0, 2.0, 65, "series"), {}, "units = 65 is over 64"),
    ((1.0, 2.0, 1, "chain"), {}, "connect = 'chain'"),
    ((1.0, 2.0, 1, "series"), {"dummies": 1}, "dummies must be True or False"),
    ((1.005, 2.0, 1, "series"), {}, "no multiple of 10 nm"),
    ((1.0025, 2.0, 1, "series"), {}, "off the 0.005 um grid"),
    (("1", 2.0, 1, "series"), {}, "w must be a number"),
    ((1.0, 2.0, 1, "series"), {"bends": 1}, "unknown parameter bends"),
])
def test_resistor_bad_parameters(primitive, kind, args, kwargs, words):
    with pytest.raises(ValueError, match=words.replace("minW", f"{kind}_minW").replace("minL", f"{kind}_minL")):
        primitive("bad", *args, **kwargs)


def test_smallest_resistor_builds():
    assert rppd_array("edge", 0.5, 0.5, 1, "series").port_names == ["A", "B", "SUB"]


@pytest.mark.parametrize("args, kwargs, words", [
    ((1.135, 5.0, 1, 1), {}, "under Mim_a"),
    ((1.14, 1.14, 1, 1), {}, "under Mim_f"),
    ((76.0, 75.0, 1, 1), {}, "over Mim_g"),
    ((5.0, 5.0, 0, 1), {}, "cols = 0 is under 1"),
    ((5.0, 5.0, 9, 8), {}, "over 64"),
    ((5.0, 5.0, 1, 1), {"joined": "yes"}, "joined must be True or False"),
    ((5.0025, 5.0, 1, 1), {}, "off the 0.005 um grid"),
    ((5.0, 5.0, 1, 1), {"guard": 1}, "unknown parameter guard"),
])
def test_capacitor_bad_parameters(args, kwargs, words):
    with pytest.raises(ValueError, match=words):
        cmim_array("bad", *args, **kwargs)


def test_capacitor_ports():
    assert cmim_array("joined", 7.0, 7.0, 2, 2).port_names == ["TOP", "BOT"]
    assert cmim_array("apart", 7.0, 7.0, 2, 1, joined=False).port_names == ["TOP0", "TOP1", "BOT"]
    devices = cmim_array("apart", 7.0, 7.0, 2, 1, joined=False).devices
    assert [device.nets for device in devices] == [["TOP0", "BOT"], ["TOP1", "BOT"]]


def test_passive_benches_list_every_path():
    deck = benches.resistor_deck()
    for name, parameters in grid.of_primitive("resistor.rppd_array") + grid.of_primitive("resistor.rsil_array"):
        assert f'echo "{name}_error_pct = ' in deck
    references = [line for line in deck.splitlines() if line.startswith("Xr")]
    assert references and not any(line.split()[0].split("_")[1].startswith("rd") for line in references)
    deck = benches.capacitor_deck()
    for name, _ in grid.of_primitive("capacitor.cmim_array"):
        assert f'echo "{name}_error_pct = ' in deck
    assert 'echo "error_max_pct = ' in deck


def test_grid_covers_the_passives():
    resistors = grid.of_primitive("resistor.rppd_array")
    assert len(resistors) >= 3 and len(grid.of_primitive("resistor.rsil_array")) >= 2
    assert any(p["units"] == 1 for _, p in resistors)
    from furb import kit as kits
    from furb.measure.hand import cmim_ff, rppd_ohm
    kit = kits.load()
    assert max(rppd_ohm(kit, p["w"], p["l"], p["units"], p["connect"]) for _, p in resistors) > 9000
    capacitors = grid.of_primitive("capacitor.cmim_array")
    assert len(capacitors) >= 3 and any(p["cols"] * p["rows"] == 1 for _, p in capacitors)
    assert max(cmim_ff(kit, p["w"], p["l"], p["cols"] * p["rows"]) for _, p in capacitors) > 1800
