import re
import shutil
import subprocess

import pytest

from tests.conftest import ROOT

from furb import benches, grid
from furb import kit as kits
from furb.measure import ngspice

CELL = "mirror_nmos_w4u_l4u_nf2_1x4_row1_r0u5"
SCHEMATIC = ROOT / "tests" / "cases" / "mirror_symbol.sch"
LABELS = {"D0": "d0", "D1": "d1", "G": "g", "S": "0", "B": "0"}  # the schematic's label on each pin
AGREEMENT = 1e-3
TIMEOUT = 60  # s, against a hang only


def subckt_ports(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    assert match, f"no .subckt {name}"
    return match.group(1).split()


# SYMBOL FORM
def symbol_problems(text, ports):
    """Why a FURB symbol would not netlist as one instance line of its cell, pins in port order."""
    head = re.search(r"^K \{(.*?)^\}", text, re.MULTILINE | re.DOTALL)
    if not head:
        return ["no K block"]
    attributes = head.group(1)
    problems = []
    kind = re.search(r"^type=(\S+)$", attributes, re.MULTILINE)
    if not kind or kind.group(1) != "primitive":
        problems.append(f"type is {kind.group(1) if kind else 'missing'}, not primitive")
    if not re.search(r'^format="@name @pinlist @symname"$', attributes, re.MULTILINE):
        problems.append("no format line of one instance")
    for word in ("spice_sym_def", "schematic"):
        if re.search(rf"\b{word}=", attributes):
            problems.append(f"{word} is set")
    pins = re.findall(r"^B 5 .*\{name=(\S+) dir=inout sim_pinnumber=(\d+)\}$", text, re.MULTILINE)
    numbers = [int(number) for _, number in pins]
    if numbers != list(range(1, len(pins) + 1)):
        problems.append(f"sim_pinnumber runs {numbers}")
    if [name for name, _ in pins] != ports:
        problems.append(f"pins {[name for name, _ in pins]} against ports {ports}")
    return problems


@pytest.mark.parametrize("name", grid.names())
def test_grid_symbol_is_a_primitive(built, name):
    out, _ = built
    ports = subckt_ports((out / "spice" / f"{name}.spice").read_text(), name)
    assert symbol_problems((out / "sym" / f"{name}.sym").read_text(), ports) == []


def test_lna_symbol_is_a_primitive():
    ports = subckt_ports((ROOT / "views" / "spice" / "uwb_lna.spice").read_text(), "uwb_lna")
    assert symbol_problems((ROOT / "views" / "sym" / "uwb_lna.sym").read_text(), ports) == []


@pytest.mark.parametrize("old, new, problem", [
    ('format="@name @pinlist @symname"\n', "", "no format line"),
    ('format="@name @pinlist @symname"', 'format="@name @symname"', "no format line"),
    ("type=primitive", "type=subcircuit", "type is subcircuit"),
    ("type=primitive\n", "", "type is missing"),
    ('template="name=X1"', 'template="name=X1"\nspice_sym_def=".include cell.spice"', "spice_sym_def is set"),
    ("sim_pinnumber=2}", "sim_pinnumber=7}", "sim_pinnumber runs"),
    ("name=D0 ", "name=D9 ", "pins"),
    ("K {", "K[", "no K block"),
])
def test_garbled_symbol_fails(built, old, new, problem):
    out, cells = built
    text = (out / "sym" / f"{CELL}.sym").read_text()
    assert old in text
    problems = symbol_problems(text.replace(old, new, 1), cells[CELL].port_names)
    assert any(line.startswith(problem) for line in problems), problems


def test_swapped_pins_fail(built):
    out, cells = built
    ports = cells[CELL].port_names
    text = (out / "sym" / f"{CELL}.sym").read_text()
    assert symbol_problems(text, ports[1:] + ports[:1])


# SCHEMATIC AGAINST THE BENCH
def netlist(schematic, library, folder, env):
    """The schematic netlisted by xschem, with the system devices and library on its path."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    rcfile = folder / "xschemrc"
    rcfile.write_text("set XSCHEM_LIBRARY_PATH ${XSCHEM_SHAREDIR}/xschem_library\n"
                      f"append XSCHEM_LIBRARY_PATH :{library}\n")
    run = subprocess.run(["xschem", "--rcfile", str(rcfile), "-q", "-x", "-n", "-s", "-o", str(folder),
                          "-N", "top.spice", str(schematic)],
                         cwd=folder, capture_output=True, text=True, timeout=TIMEOUT, env=env)
    assert run.returncode == 0, run.stderr
    text = (folder / "top.spice").read_text()
    assert "IS MISSING" not in text, text
    return text


def simulate(lines, folder):
    """ngspice in batch at tt with the kit's OSDI models, as furb.measure.ngspice runs it; stdout and stderr."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    kit = kits.load("ihp-sg13g2")
    folder.mkdir()
    (folder / ".spiceinit").write_text(
        "".join(f"osdi '{kit.root}/libs.tech/ngspice/osdi/{name}'\n" for name in ngspice.OSDI))
    corner = f".lib {kit.root}/libs.tech/ngspice/models/{ngspice.CORNERS['mos']} mos_tt"
    (folder / "run.sp").write_text("\n".join([lines[0], corner] + lines[1:]) + "\n")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    output = run.stdout + run.stderr
    failed = re.search(r"^\s*Error\b.*$", output, re.MULTILINE | re.IGNORECASE)
    assert run.returncode == 0 and not failed, output[-1000:]
    return output


def bench_lines(name):
    """The mirror bench's supply and its own lines for one cell."""
    lines = benches.mirror_deck().splitlines()
    start = lines.index(f"* {name}")
    end = lines.index("", start)
    supply = [line for line in lines if line.startswith("Vsup ")]
    assert len(supply) == 1
    return supply, lines[start + 1:end]


def test_schematic_mirror_matches_the_bench(built, tmp_path, xschem_home):
    out, _ = built
    spice = out / "spice" / f"{CELL}.spice"
    ports = subckt_ports(spice.read_text(), CELL)
    supply, cell_lines = bench_lines(CELL)
    instance = [line for line in cell_lines if line.split()[-1] == CELL]
    assert len(instance) == 1
    nets = dict(zip(ports, instance[0].split()[1:-1]))
    assert nets["S"] == nets["B"] == "0"
    output = [line.split()[0] for line in cell_lines if line.startswith("Vout")]
    assert len(output) == 1
    control = [".control", "set num_threads=1", "op", f"let iout = i({output[0]})", 'echo "iout = $&iout"',
               ".endc", ".end"]

    # the bench's own lines
    deck = ["mirror bench, one cell", ".param vdd=1.2", f".include {spice}"] + supply + cell_lines + control
    bench = ngspice.require(ngspice.figures(simulate(deck, tmp_path / "bench")), "iout")

    # the schematic's netlist ahead of the cell, which is where an empty .subckt would win
    text = netlist(SCHEMATIC, out / "sym", tmp_path, xschem_home)
    assert not re.search(rf"^\.subckt\s+{CELL}\b", text, re.MULTILINE | re.IGNORECASE), text
    placed = [line for line in text.splitlines() if line.strip() and line.strip().lower() != ".end"]
    expected = f"X1 {' '.join(LABELS[port] for port in ports)} {CELL}"
    assert [line for line in placed if line.split()[-1] == CELL] == [expected]
    rename = {nets[port]: label for port, label in LABELS.items()}
    sources = [" ".join(rename.get(word, word) for word in line.split()) for line in cell_lines
               if line not in instance]
    deck = (["mirror placed from its symbol", ".param vdd=1.2"] + placed + [f".include {spice}"] + supply + sources
            + control)
    run = simulate(deck, tmp_path / "schematic")
    assert "redefinition of .subckt" not in run
    schematic = ngspice.require(ngspice.figures(run), "iout")

    print(f"{CELL} output current: bench {bench:.8g} A, schematic {schematic:.8g} A")
    assert bench > 0
    assert abs(schematic / bench - 1) <= AGREEMENT
