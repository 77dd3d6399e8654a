import csv
import os
import re
import subprocess
from pathlib import Path

import klayout.db as db

from furb import kit as kits
from furb.pex.coil import merged, one_cell
from furb.pex.run import KPEX

KPEX_TIMEOUT = 600  # s, against a hang only
HEADER = ["Device", "Net1", "Net2", "Capacitance [fF]", "Resistance [Ω]"]
SUBSTRATE = "VSUBS"
COIL_NET = "LA"
PREFIXES = {"TopMetal2": "T2", "TopMetal1": "M1"}
PIECE = re.compile(r"^(T2|M1)_\d+$")
METAL_OF = {prefix: metal for metal, prefix in PREFIXES.items()}
PAIRS = {("TopMetal1", "TopMetal2"): "tm1_tm2", ("TopMetal2", "TopMetal2"): "tm2_tm2",
         ("TopMetal1", "TopMetal1"): "tm1_tm1"}


class WindingError(RuntimeError):
    pass


def _inside(polygon):
    """A point on the grid inside a polygon: the vertex mean of its largest convex piece."""
    pieces = sorted(polygon.decompose_convex(), key=lambda piece: piece.area(), reverse=True)
    for piece in pieces:
        points = list(piece.each_point())
        point = db.Point(round(sum(point.x for point in points) / len(points)),
                         round(sum(point.y for point in points) / len(points)))
        if polygon.inside(point):
            return point
    raise WindingError(f"no grid point inside the piece at {polygon.bbox()}")


def bare(gds, out, vias=True, kit=None):
    """The coil's TopMetal2, TopMetal1 and (with vias) TopVia2, merged, written alone to out.

    With the vias the winding is one net, labelled LA. Without them every merged piece gets a label of its
    own on its metal's text layer (T2_0, T2_1, ... and M1_0, ...), so the extraction names each net by metal.
    """
    kit = kit or kits.load()
    if not Path(gds).is_file():
        raise WindingError(f"missing input {gds}")
    source, top = one_cell(gds, WindingError)

    def region(name):
        return merged(source, top, kit, name)

    metals = {name: region(name) for name in PREFIXES}
    if metals["TopMetal2"].is_empty():
        raise WindingError(f"{gds} holds no TopMetal2")

    layout = db.Layout()
    layout.dbu = source.dbu
    cell = layout.create_cell(top.name)
    for name, shapes in metals.items():
        cell.shapes(layout.layer(*kit.layer(name))).insert(shapes)
    if vias:
        cell.shapes(layout.layer(*kit.layer("TopVia2"))).insert(region("TopVia2"))
        first = next(metals["TopMetal2"].each())
        label = layout.layer(*kit.layer("TopMetal2", "text"))
        cell.shapes(label).insert(db.Text(COIL_NET, db.Trans(_inside(first))))
    else:
        for name, prefix in PREFIXES.items():
            label = layout.layer(*kit.layer(name, "text"))
            for number, polygon in enumerate(metals[name].each()):
                cell.shapes(label).insert(db.Text(f"{prefix}_{number}", db.Trans(_inside(polygon))))
    layout.write(str(out))
    return Path(out)


def _metal(net):
    """TopMetal2, TopMetal1 or the coil of a net name from the CSV; a net of several labels takes one place."""
    places = set()
    for name in net.split(","):
        found = PIECE.match(name)
        if found:
            places.add(METAL_OF[found.group(1)])
        elif name == COIL_NET:
            places.add("coil")
        else:
            raise WindingError(f"net {net!r} is neither the coil nor a labelled TopMetal2 or TopMetal1 piece")
    if len(places) != 1:
        raise WindingError(f"net {net!r} joins pieces of {' and '.join(sorted(places))}")
    return places.pop()


def parse(text):
    """Capacitance in F from kpex's CSV: to the substrate, and between TopMetal1 and TopMetal2 pieces, TopMetal2
    pieces and TopMetal1 pieces."""
    rows = list(csv.reader(text.splitlines(), delimiter=";"))
    if not rows or [word.strip() for word in rows[0]] != HEADER:
        raise WindingError(f"the CSV does not begin with the header {';'.join(HEADER)}")
    totals = {"substrate": 0.0, "tm1_tm2": 0.0, "tm2_tm2": 0.0, "tm1_tm1": 0.0}
    grounded = 0
    for number, row in enumerate(rows[1:], 2):
        if not row:
            continue
        line = ";".join(row)
        if len(row) != len(HEADER) or not row[0].startswith("C") or row[4].strip():
            raise WindingError(f"CSV line {number} is no capacitor: {line}")
        try:
            value = float(row[3]) * 1e-15
        except ValueError:
            raise WindingError(f"CSV line {number} has no capacitance: {line}") from None
        if not 0 <= value < float("inf"):
            raise WindingError(f"CSV line {number} has no capacitance: {line}")

        nets = [row[1].strip(), row[2].strip()]
        if SUBSTRATE in nets:
            _metal(nets[1 - nets.index(SUBSTRATE)])
            totals["substrate"] += value
            grounded += 1
            continue
        key = PAIRS.get(tuple(sorted(_metal(net) for net in nets)))
        if key is None:
            raise WindingError(f"CSV line {number} couples {' and '.join(nets)}, which can't be placed")
        totals[key] += value
    if not grounded:
        raise WindingError(f"the CSV holds no capacitance to {SUBSTRATE}")
    return totals


def extract(gds, out, kpex=KPEX):
    """kpex 2.5D in CC mode on a bare coil GDS in a run folder out; the parsed capacitance in F."""
    if not Path(kpex).is_file():
        raise WindingError(f"klayout-pex is not installed at {kpex}; make setup installs it")
    gds, out = Path(gds), Path(out)
    if not gds.is_file():
        raise WindingError(f"missing input {gds}")
    layout, top = one_cell(gds, WindingError)
    cell = top.name

    # a temporary folder of the run's own, as two klayout runs can clash in a shared one
    scratch = out / "tmp"
    scratch.mkdir(parents=True, exist_ok=True)
    # an earlier run's table must not pass for this run's
    table = out / f"{gds.stem}__{cell}" / f"{cell}_k25d_pex_netlist.csv"
    table.unlink(missing_ok=True)
    command = [str(kpex), "extract", "--pdk", "ihp-sg13g2", "--2.5D", "--mode", "CC", "--threads", "1",
               "--gds", str(gds), "--out-dir", str(out), "-o", str(out / f"{cell}.spice"), "--check", "n"]
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=KPEX_TIMEOUT,
                             env={**os.environ, "TMPDIR": str(scratch)})
    except subprocess.TimeoutExpired:
        raise WindingError(f"klayout-pex did not end within {KPEX_TIMEOUT} s on {gds}") from None
    if run.returncode:
        raise WindingError(f"klayout-pex failed on {gds} (exit {run.returncode}): "
                           f"{run.stdout[-600:]}{run.stderr[-600:]}")
    if not table.is_file():
        raise WindingError(f"klayout-pex wrote no {table}")
    return parse(table.read_text())
