import re
from pathlib import Path

import pytest

from blocks.uwb_lna import benches, design, sizing
from furb.measure import startup

KIT_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "cap_cmim", "inductor2"}


@pytest.fixture(scope="module")
def schematic():
    return design.build(sizing.SIZES).spice()


def _subcircuits(text):
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            name = words[1]
            found[name] = [words[2:]]
        elif words[:1] == [".ends"]:
            name = None
        elif name and words:
            found[name].append(words)
    return found


def test_ports(schematic):
    assert _subcircuits(schematic)["uwb_lna"][0] == design.PORTS


def test_only_primitives_and_kit_devices(schematic):
    circuits = _subcircuits(schematic)
    for name, (ports, *lines) in circuits.items():
        for words in lines:
            if words[0].startswith("*"):
                continue
            assert words[0][0] in "Xx", f"{name} holds an element that is no subcircuit: {' '.join(words)}"
            model = [word for word in words[1:] if "=" not in word][-1]
            allowed = KIT_MODELS if name != "uwb_lna" else set(circuits) - {"uwb_lna"}
            assert model in allowed, f"{name} calls {model}"


def test_no_m_on_own_subcircuits(schematic):
    assert not re.search(r"\sm=", schematic)


def test_committed_view_is_the_sizes(schematic):
    assert design.load_params(design.PARAMS)["sizes"] == sizing.SIZES


def test_trim_legs_and_fixed_leg_give_the_span():
    """(I7 - I0) / I4 of MB1's current from the branch currents sizing.py recorded at each point: the trim legs
    add 7 units to T1, and MB1 carries T1's current less the shift current."""
    units = dict(zip(design.LEGS, sizing.SIZES["legs"]))
    for name, point in design.load_params(design.PARAMS)["points"].items():
        branch = point["branches_ua"]
        unit = branch["ref"] / (units["ref_n"] + units["ref_p"])
        assert branch["mb1"] == pytest.approx(branch["fixed"] + branch["trim"] - branch["shift"], rel=0.01), name
        span = sum(units[f"trim{bit}"] for bit in range(3)) * unit / branch["mb1"]
        assert span >= 0.40, f"{name}: span {span:.3f}"


@pytest.mark.parametrize("deck, figures", [
    ("dc.sp", ["power_mw", "idd_ma", "i_stack_ma", "i_cd_ma", "i_bias_ma", "iref_ua", "power_code7_mw"]),
    ("sp.sp", ["s11_max_db", "mu_min", "vout_dc_v"]),
    ("ac.sp", ["gain_min_db", "gain_10g6_db"]),
])
def test_benches_print_their_figures(deck, figures):
    text = benches.DECKS[deck]()
    assert text.splitlines()[0].startswith("FURB uwb_lna")
    assert "XDUT rfin rfout vdd 0 pd trim2 trim1 trim0 uwb_lna" in text
    for figure in figures:
        assert f'echo "{figure} = $&{figure}"' in text


def test_sp_bench_blocks_dc_at_port_2():
    text = benches.sp_deck()
    assert "Cblock rfout port2 10n" in text and "Vport2 port2 0" in text and "Cload rfout 0 150f" in text


def test_dc_bench_reads_code_7_after_the_code_4_figures():
    control = _control(benches.dc_deck())
    code4 = [f'echo "{name} = $&{name}"' for name in ("power_mw", "idd_ma", "i_stack_ma", "i_cd_ma", "i_bias_ma",
                                                     "iref_ua")]
    assert control.count("op") == 2
    second = control.index("op", control.index("op") + 1)
    assert all(control.index(line) < second for line in code4)
    # TRIM2 is already at the supply, so code 7 raises TRIM1 and TRIM0 to it
    assert control[second - 3:second] == ["let supply_v = v(vdd)", "alter vtrim1 dc = $&supply_v",
                                          "alter vtrim0 dc = $&supply_v"]
    assert "Vtrim2 trim2 0 {vdd}" in benches.dc_deck().splitlines()
    assert control[second + 1:] == ["let power_code7_mw = -i(vdd) * v(vdd) * 1e3",
                                    'echo "power_code7_mw = $&power_code7_mw"']


# START-UP BENCHES
STARTUP = {"startup_1us.sp": 1e-6, "startup_100us.sp": 100e-6}


def _control(text):
    return text.split(".control\n")[1].split(".endc")[0].splitlines()


@pytest.mark.parametrize("deck, ramp", STARTUP.items())
def test_startup_bench_ramps_the_supply(deck, ramp):
    text = benches.DECKS[deck]()
    assert text.splitlines()[0].startswith(f"FURB uwb_lna {deck[:-3]}: VDD ramped from 0 V")
    assert f"Vdd vdd 0 pwl(0 0 {ramp:g} {{vdd}})" in text.splitlines()
    # PD = 0, TRIM2 on the ramped supply, TRIM1 and TRIM0 at 0
    assert "XDUT rfin rfout vdd 0 0 vdd 0 0 uwb_lna" in text.splitlines()
    assert "Cload rfout 0 150f" in text and "Rsource rfin 0 50" in text
    tran = [line for line in _control(text) if line.startswith("tran ")]
    step = ramp / benches.STARTUP_STEPS
    assert tran == [f"tran {step:g} {ramp + benches.STARTUP_SETTLE:g} 0 {step:g}"]


@pytest.mark.parametrize("deck", STARTUP)
def test_startup_bench_has_a_steady_copy(deck):
    lines = benches.DECKS[deck]().splitlines()
    assert "Vsteady steady 0 {vdd}" in lines
    assert "XSTEADY rfin_steady rfout_steady steady 0 0 steady 0 0 uwb_lna" in lines
    assert "Cload_steady rfout_steady 0 150f" in lines and "Rsource_steady rfin_steady 0 50" in lines
    assert benches.STEADY_CURRENT.replace("xsteady", "xdut") == benches.TRIM_CURRENT


@pytest.mark.parametrize("deck", STARTUP)
def test_startup_bench_writes_what_the_post_reads(deck):
    control = _control(benches.DECKS[deck]())
    assert control[0] == "set num_threads=1"
    assert f"let mb1 = {benches.TRIM_CURRENT}" in control
    assert f"let mb1_steady = {benches.STEADY_CURRENT}" in control
    assert "let supply = -i(vdd)" in control and "let supply_steady = -i(vsteady)" in control
    assert control[-1] == f"wrdata {startup.WAVEFORM} mb1 mb1_steady supply supply_steady"
    assert startup.COLUMNS == ["time", "mb1", "mb1_steady", "supply", "supply_steady"]


@pytest.mark.parametrize("deck", STARTUP)
def test_startup_bench_starts_from_the_operating_point(deck):
    text = benches.DECKS[deck]().lower()
    assert not re.search(r"^\s*\.(ic|nodeset)\b", text, re.MULTILINE)
    assert not re.search(r"\buic\b|\bic\s*=", text)


def test_makefile_lists_every_lna_deck():
    makefile = (Path(__file__).resolve().parents[1] / "Makefile").read_text()
    listed = re.search(r"^LNA_BENCHES := \$\(addprefix build/benches/uwb_lna/,([^)]*)\)", makefile, re.MULTILINE)
    assert listed and set(listed.group(1).replace("\\", " ").split()) == set(benches.DECKS)


# POWER-DOWN AND TRIM WIRING
@pytest.fixture(scope="module")
def block():
    return design.build(sizing.SIZES)


def _switches(block, node):
    """(instance, kind, gate net, source net) of every MOS whose drain is on node."""
    found = []
    for name, item in block.instances.items():
        if item.cell.port_names == ["D", "G", "S", "B"] and block.net_of(name, "D") == node:
            found.append((name, item.cell.parameters["kind"], block.net_of(name, "G"), block.net_of(name, "S")))
    return found


def test_power_down_lifts_the_mirror_gate_to_vdd(block):
    # grounding VBP would turn every PMOS leg fully on
    pulls = [(kind, source) for _, kind, gate, source in _switches(block, "VBP") if gate in ("PD", "PDB")]
    assert pulls == [("pmos", "VDD")]
    assert ("pmos", "PD", "VDD") in [(kind, gate, source) for _, kind, gate, source in _switches(block, "PDB")]


@pytest.mark.parametrize("node", ["VBN", "SU", "G1", "VR3T", "GB4", "G2"])
def test_power_down_grounds_the_nmos_bias_gates_and_g2(block, node):
    assert ("nmos", "PD", "VSS") in [(kind, gate, source) for _, kind, gate, source in _switches(block, node)]


def test_power_down_opens_rb2_feed_and_rs_foot(block):
    assert block.net_of("RB2", "B") == "G2F"
    assert [(kind, gate, source) for _, kind, gate, source in _switches(block, "G2F")] == [("pmos", "PD", "VDD")]
    foot = block.net_of("RS", "B")
    assert [(kind, gate, source) for _, kind, gate, source in _switches(block, foot)] == [("nmos", "PDB", "VSS")]


@pytest.mark.parametrize("bit", range(3))
def test_trim_legs_switch_on_the_pmos_side(block, bit):
    # an NMOS switch between a leg and M1's replica loses the MSB at ss -40 degC
    switch = [item for item in _switches(block, "T1") if item[0] == f"MT{bit}"]
    assert switch == [(f"MT{bit}", "pmos", f"TRIM{bit}B", f"LEG{bit}")]
    inverter = {(kind, gate) for _, kind, gate, _ in _switches(block, f"TRIM{bit}B")}
    assert inverter == {("pmos", f"TRIM{bit}"), ("nmos", f"TRIM{bit}")}
