import json
import os
import subprocess
import tempfile
from pathlib import Path

import klayout.db as db

from furb.cell import Cell, Device
from furb.draw import Box, nm
from furb.primitives.fingers import Rules, draw_ring, load_kit
from furb.primitives.params import check_choice, check_count, check_length, check_name, check_outline, check_unknown

KINDS = {"inductor2": ["LA", "LB"], "inductor3": ["LA", "LB", "LC"]}
SCRIPT = Path(__file__).resolve().parents[1] / "klayout" / "inductor_pcell.py"
PCELL_TIMEOUT = 300  # s, against a hang only (README, Time-outs)
METALS = ("TopMetal2", "TopMetal1")

# the tie keeps this far from the coil's outline, in nm
CLEARANCE = 5000

# the pi model takes w, s and d under 1 mm, so the largest drawn is one grid step short of that
MODEL_RANGE = 1000.0
MAX_TURNS = 16  # stated bound, over three times the grid's most (5)


def inductor(name, w, s, d, turns, kind="inductor2", kit="ihp-sg13g2", **unknown):
    """A spiral of the kit's SG13_dev PCell; the schematic device keeps the substrate (VSS) as third terminal."""
    check_unknown(unknown, inductor)
    check_name(name)
    check_choice("kind", kind, KINDS)
    kit = load_kit(kit)
    most = MODEL_RANGE - kit.grid
    w = check_length("w", w, kit.grid, most, "the pi model's largest")
    s = check_length("s", s, kit.grid, most, "the pi model's largest")
    d = check_length("d", d, kit.grid, most, "the pi model's largest")
    turns = check_count("turns", turns, 1, MAX_TURNS)

    with tempfile.TemporaryDirectory() as folder:
        gds = Path(folder) / "coil.gds"
        result = _place(kit, kind, name, w, s, d, turns, gds)
        if result["problems"]:
            raise ValueError("; ".join(result["problems"]))
        cell = Cell(kit, name, {"kind": kind, "w": w, "s": s, "d": d, "turns": turns})
        _copy(gds, cell.canvas)

    for port, (metal, box) in _pins(cell.canvas, KINDS[kind]).items():
        cell.add_port(port, metal, box)
    cell.add_port("VSS", *_substrate_pin(cell))
    params = {"w": f"{w:g}u", "s": f"{s:g}u", "d": f"{d:g}u", "nr_r": turns}
    cell.add_device(Device("L1", kind, KINDS[kind] + ["VSS"], params))
    return check_outline(cell)


def pcell_estimate(kind="inductor2", kit="ihp-sg13g2"):
    """The PCell's default coil and the L and R it states for it, as text."""
    kit = load_kit(kit)
    with tempfile.TemporaryDirectory() as folder:
        return _place(kit, kind, "estimate", 2.0, 2.1, 100.0, 2, Path(folder) / "coil.gds")["estimate"]


def _place(kit, kind, name, w, s, d, turns, gds):
    """The PCell run inside klayout; returns its report and, where the geometry holds, writes gds."""
    report = gds.with_suffix(".json")
    # The kit's PCell library writes preprocessed modules under fixed names into the temporary folder and
    # deletes them again, so two klayout runs sharing one folder break each other.
    environment = {**os.environ, "KLAYOUT_PATH": str(kit.root / "libs.tech" / "klayout"),
                   "TMPDIR": str(gds.parent)}
    arguments = ["klayout", "-zz", "-r", str(SCRIPT)]
    for key, value in (("kind", kind), ("cell", name), ("w", w), ("s", s), ("d", d), ("turns", turns),
                       ("out", gds), ("report", report)):
        arguments += ["-rd", f"{key}={value}"]
    try:
        run = subprocess.run(arguments, capture_output=True, text=True, timeout=PCELL_TIMEOUT, env=environment)
    except FileNotFoundError:
        raise RuntimeError("klayout is not on PATH; the inductor PCell runs inside it") from None
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"the inductor PCell run did not end within {PCELL_TIMEOUT} s") from None
    if run.returncode or not report.is_file():
        raise RuntimeError(f"the inductor PCell run failed (exit {run.returncode}): {run.stderr[-600:]}")
    return json.loads(report.read_text())


def _copy(gds, canvas):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()[0]
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        target = canvas.layout.layer(info.layer, info.datatype)
        canvas.top.shapes(target).insert(top.shapes(index))


def _pins(canvas, ports):
    """Each port's pin box on TopMetal2 or TopMetal1, the one under the PCell's IND label of that name."""
    labels = {}
    for shape in canvas.top.shapes(canvas.index("IND", "text")).each(db.Shapes.STexts):
        labels[shape.text_string] = shape.text_pos
    found = {}
    for port in ports:
        if port not in labels:
            raise RuntimeError(f"the PCell wrote no label {port}")
        for metal in METALS:
            for shape in canvas.top.shapes(canvas.index(metal, "pin")).each():
                box = shape.bbox()
                if box.contains(labels[port]):
                    found[port] = (metal, Box(box.left, box.bottom, box.right, box.top))
        if port not in found:
            raise RuntimeError(f"no pin under the PCell's label {port}")
    return found


def _substrate_pin(cell):
    """A p+ ring around the coil at one ring clearance, so the substrate terminal has a tie and a label."""
    kit = cell.kit
    rules = Rules(kit)
    ring = nm(kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c"))
    bounds = cell.canvas.bounds()
    outer = Box(bounds.left, bounds.bottom, bounds.right, bounds.top).grow(CLEARANCE + ring)
    sides = draw_ring(cell.canvas, rules, "nmos", ring, outer)
    return "Metal1", sides[0]
