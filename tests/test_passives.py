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


# UPPER BOUNDS
@pytest.mark.parametrize("primitive, kind", [(rppd_array, "rppd"), (rsil_array, "rsil")])
@pytest.mark.parametrize("args, words", [
    ((1000.01, 2.0, 1), "w = 1000.01 um is over KIND_maxW = 1000 um"),
    ((1.0, 1000.005, 1), "l = 1000.005 um is over KIND_maxL = 1000 um"),
    ((float("inf"), 2.0, 1), "w = inf um is no finite number"),
    ((1.0, float("nan"), 1), "l = nan um is no finite number"),
])
def test_resistor_past_the_kit_fails(primitive, kind, args, words):
    with pytest.raises(ValueError, match=words.replace("KIND", kind)):
        primitive("bad", *args, "series")


@pytest.mark.parametrize("primitive", RESISTORS)
def test_resistor_at_the_kit_bounds_builds(primitive):
    assert primitive("edge", 1000.0, 1000.0, 1, "series").parameters["w"] == 1000.0


def test_resistor_of_the_most_units_builds():
    assert len(rppd_array("edge", 0.5, 0.5, 64, "series").devices) == 64


def test_resistor_row_past_the_die_fails():
    # 25 units of 1 mm and their gaps make a row past the 25 mm die side; 24 fit
    assert rppd_array("edge", 1000.0, 0.5, 24, "series").canvas.bounds().width() < 25_000_000
    with pytest.raises(ValueError, match="in width, over the 25000 um side"):
        rppd_array("bad", 1000.0, 0.5, 25, "series")


@pytest.mark.parametrize("args, words", [
    ((1000.005, 5.0, 1, 1), "w = 1000.005 um is over cmim_maxLW = 1000 um"),
    ((5.0, 1000.005, 1, 1), "l = 1000.005 um is over cmim_maxLW = 1000 um"),
    ((float("inf"), 5.0, 1, 1), "w = inf um is no finite number"),
    ((5.0, float("-inf"), 1, 1), "l = -inf um is no finite number"),
])
def test_capacitor_past_the_kit_fails(args, words):
    with pytest.raises(ValueError, match=words):
        cmim_array("bad", *args)


def test_capacitor_at_the_kit_bounds_builds():
    assert cmim_array("edge", 1000.0, 5.6, 1, 1).parameters["w"] == 1000.0
    assert len(cmim_array("edge", 5.0, 5.0, 8, 8).devices) == 64


def test_capacitor_row_past_the_die_fails():
    with pytest.raises(ValueError, match="in width, over the 25000 um side"):
        cmim_array("bad", 1000.0, 5.6, 25, 1)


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
