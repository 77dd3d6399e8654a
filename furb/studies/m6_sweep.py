import argparse
import copy
import difflib
import math
import re
import sys
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from blocks.uwb_lna import benches, design, sizing  # noqa: E402
from furb.measure import iip3, ngspice  # noqa: E402
from furb.primitives.fingers import check_device, load_kit  # noqa: E402

WIDTHS = (0.3, 0.6, 1.2, 2.5, 5.0, 10.0, 15.0, 20.0)   # um
FINGER_MOST = 2.5                                      # um, as M2's and M4's fingers
POINTS = (("tt", 27), ("ff", 125))
REMOVED = None                                         # M6 left out of the netlist
CLEAR_DB = 1.0
CLEAR_SHARE = 0.10
# op quantities of the devices read at each point: the saturated ones sizing.py checks, M3 and M6
LEVEL_DEVICES = tuple(dict.fromkeys((*sizing.HEADROOM, "m3", "m6")))
FIGURES = (("rfout_v", "RFOUT V", "share"), ("m3_ua", "M3 uA", "share"), ("m6_ua", "M6 uA", "share"),
           ("headroom_mv", "least Vds-Vdsat mV", "share"), ("power_mw", "power mW", "share"),
           ("power_code7_mw", "code 7 mW", "share"), ("gain_min_db", "gain min dB", "db"),
           ("gain_10g6_db", "gain 10.6 GHz dB", "db"), ("nf_max_db", "NF max dB", "db"),
           ("out_noise_uvrms", "out_noise uVrms", "share"), ("iip3_dbm", "IIP3 dBm", "db"))


class StudyError(RuntimeError):
    pass


# NETLISTS
def fingers(width):
    """The fewest fingers that keep each under FINGER_MOST."""
    return max(1, math.ceil(width / FINGER_MOST - 1e-9))


def check_width(sizes, width):
    """M6 at width um in fingers(width) fingers, against the kit's limits as the primitive checks them."""
    size = sizes["m6"]
    try:
        check_device(load_kit("ihp-sg13g2"), "nmos", width, size["l"], fingers(width), size.get("ring", 0.5))
    except (ValueError, TypeError) as error:
        raise StudyError(f"M6 at {width!r} um: {error}") from None


def sizes_with_m6(sizes, width):
    """A copy of sizes with M6 at width um in fingers(width) fingers, its length and ring kept."""
    check_width(sizes, width)
    changed = copy.deepcopy(sizes)
    changed["m6"].update(w=width, nf=fingers(width))
    return changed


def without(block, name):
    """The block with one instance and every terminal of it taken off its nets."""
    if name not in block.instances:
        raise StudyError(f"no instance {name} in {block.name}")
    del block.instances[name]
    for net in list(block.nets):
        block.nets[net] = [terminal for terminal in block.nets[net] if terminal.partition(".")[0] != name]
        if not block.nets[net]:
            del block.nets[net]
    return block


def drawn_netlists(sizes):
    """The block's SPICE from design.build as drawn, and the same block without M6."""
    block = design.build(sizes, source="m6_sweep, as drawn")
    return block.spice(), without(block, "M6").spice()


def netlist(sizes, width):
    """The block's SPICE from design.build with M6 at width um."""
    return design.build(sizes_with_m6(sizes, width), source=f"m6_sweep, M6 at {width:g} um").spice()


def changes(base, text):
    """Lines that text drops from base and lines it adds, from a line diff."""
    removed, added = [], []
    for line in difflib.unified_diff(base.splitlines(), text.splitlines(), lineterm="", n=0):
        if line.startswith(("---", "+++", "@@")):
            continue
        (removed if line.startswith("-") else added).append(line[1:])
    return removed, added


def _m6_section(text):
    """The lines block.spice() writes for the M6 cell: a blank line, then the cell's subcircuit."""
    lines = text.splitlines()
    start = lines.index(".subckt uwb_lna_m6 D G S B")
    end = lines.index(".ends uwb_lna_m6")
    return lines[start - 2:end + 1]


def check_changes(base, text, width):
    """Refuses a rebuilt netlist that differs from base in more than M6."""
    removed, added = changes(base, text)
    section = _m6_section(base)
    if width is REMOVED:
        # the mirror MP holds a device XM6 of its own, so the cell name picks the instance line
        instance = [line for line in base.splitlines() if line.startswith("XM6 ") and line.endswith(" uwb_lna_m6")]
        expected = (sorted(section + instance), [])
        found = (sorted(removed), added)
    else:
        device = [line for line in section if line.startswith("XM1 ")]
        wanted = [re.sub(r"\bng=\S+", f"ng={fingers(width)}", re.sub(r"\bw=\S+", f"w={width:g}u", line))
                  for line in device]
        expected = ([], []) if device == wanted else (device, wanted)
        found = (removed, added)
    if found != expected:
        raise StudyError(f"the rebuilt netlist ({describe(width)}) is not the drawn one with only M6 changed: "
                         f"removed {removed}, added {added}")


def describe(width):
    return "M6 removed" if width is REMOVED else f"M6 {width:g} um, nf {fingers(width)}"


# BENCHES
def _bench(deck, spice, temp):
    lines = deck.splitlines()
    return lines[:1] + sizing.bench_head(spice, temp) + lines[1:]


def _sections(corner):
    return dict(zip(("mos", "res", "cap"), sizing.CORNERS[corner]))


def levels(spice, corner, temp, with_m6=True):
    """RFOUT's DC level, M3's and M6's current and the least Vds - Vdsat of sizing.py's saturated devices."""
    keys = [key for key in LEVEL_DEVICES if with_m6 or key != "m6"]
    lines = ["uwb_lna levels"] + sizing.bench_head(spice, temp)
    lines += [f"Vdd vdd 0 {sizing.VDD}", "Vpd pd 0 0", f"Vt2 t2 0 {sizing.VDD}", "Vt1 t1 0 0", "Vt0 t0 0 0",
              "Rsource rfin 0 50", f"Cload rfout 0 {benches.LOAD}", "XDUT rfin rfout vdd 0 pd t2 t1 t0 uwb_lna",
              ".control", "set num_threads=1", "op", "let rfout_v = v(rfout)", 'echo "rfout_v = $&rfout_v"']
    paths = {**sizing.NMOS, **sizing.PMOS}
    for key in keys:
        path, model = paths[key]
        for quantity in ("ids", "vds", "vdss"):
            lines += [f"let {key}_{quantity} = @n.xdut.{path}.{model}[{quantity}]",
                      f'echo "{key}_{quantity} = $&{key}_{quantity}"']
    lines += [".endc", ".end"]
    found = ngspice.figures(ngspice.run(lines, _sections(corner)))
    devices = {key: {quantity: ngspice.require(found, f"{key}_{quantity}") for quantity in ("ids", "vds", "vdss")}
               for key in keys}
    room = sizing.headroom(devices)
    least = min(room, key=room.get)
    return {"rfout_v": ngspice.require(found, "rfout_v"), "m3_ua": abs(devices["m3"]["ids"]) * 1e6,
            "m6_ua": abs(devices["m6"]["ids"]) * 1e6 if with_m6 else 0.0,
            "headroom_mv": room[least] * 1e3, "headroom_device": least,
            "misses": sizing.headroom_misses(f"{corner}_{temp}", room)}


def run_point(spice, corner, temp, folder, with_m6=True):
    """Every figure of one netlist at one point; an IIP3 the post script refuses is kept as its reason."""
    found = levels(spice, corner, temp, with_m6)
    sections = _sections(corner)
    for deck, names in ((benches.dc_deck(), ("power_mw", "power_code7_mw")),
                        (benches.ac_deck(), ("gain_min_db", "gain_10g6_db")),
                        (benches.noise_deck(), ("nf_max_db", "out_noise_uvrms"))):
        figures = ngspice.figures(ngspice.run(_bench(deck, spice, temp), sections))
        found.update({name: ngspice.require(figures, name) for name in names})
    ngspice.run(_bench(benches.iip3_deck(), spice, temp), sections, folder=folder)
    try:
        found["iip3_dbm"] = iip3.measure(folder)["iip3_dbm"]
    except ngspice.MeasureError as error:
        found["iip3_dbm"], found["iip3_reason"] = None, str(error)
    return found


# TABLES
def margin(base, value, kind):
    """How far value lies from base, in dB or as a fraction of base, and whether that is clear."""
    if base is None and value is None:
        return "neither", False
    if base is None or value is None:
        return None, False
    if kind == "db":
        return value - base, abs(value - base) > CLEAR_DB
    if base == 0:
        return math.inf, value != 0
    return value / base - 1, abs(value / base - 1) > CLEAR_SHARE


def _cell(name, result):
    value = result[name]
    if name == "iip3_dbm" and value is None:
        return "no value (slope)" if "slope" in result["iip3_reason"] else "no value (see below)"
    if name == "headroom_mv":
        return f"{result['headroom_device']} {value:.0f}"
    return f"{value:.3f}" if name in ("rfout_v", "power_mw", "power_code7_mw") else f"{value:.2f}"


def point_table(rows):
    lines = ["| M6 | " + " | ".join(label for _, label, _ in FIGURES) + " |", "|---|" + "---:|" * len(FIGURES)]
    for width, result in rows:
        head = "removed" if width is REMOVED else f"{width:g} um, nf {fingers(width)}"
        lines.append(f"| {head} | " + " | ".join(_cell(name, result) for name, _, _ in FIGURES) + " |")
    return lines


def removal_table(results, drawn):
    """Each figure's move from M6 as drawn to M6 removed, at every point."""
    lines = ["| Figure | " + " | ".join(f"{corner} {temp} degC" for corner, temp in POINTS) + " |",
             "|---|" + "---:|" * len(POINTS)]
    # M6's own current reads zero without M6, so it stands for no figure a bench gives
    for name, label, kind in (figure for figure in FIGURES if figure[0] != "m6_ua"):
        cells = []
        for point in POINTS:
            moved, clear = margin(results[(drawn, point)][name], results[(REMOVED, point)][name], kind)
            if moved == "neither":
                text = "no value either way"
            elif moved is None:
                text = "no value on one side"
            elif kind == "db":
                text = f"{moved:+.2f} dB"
            else:
                text = f"{moved * 100:+.1f} %"
            cells.append(text + (" (clear)" if clear else ""))
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def _build(arguments):
    sizes, width = arguments
    return drawn_netlists(sizes) if width is REMOVED else netlist(sizes, width)


def main():
    parser = argparse.ArgumentParser(description="M6's width swept from 0.3 to 20 um and M6 removed, at tt 27 and "
                                                 "ff 125 degC")
    parser.add_argument("--params", default=str(design.PARAMS))
    parser.add_argument("--out", default="build/m6_sweep")
    parser.add_argument("--jobs", type=int, default=2, help="builds and ngspice runs at a time")
    args = parser.parse_args()
    out = Path(args.out).resolve()
    try:
        sizes = design.load_params(args.params)["sizes"]
    except design.ParamsError as error:
        print(f"m6_sweep: {error}", file=sys.stderr)
        return 2
    drawn = sizes["m6"]["w"]
    if drawn not in WIDTHS:
        print(f"m6_sweep: M6 as drawn ({drawn:g} um) is not among the swept widths", file=sys.stderr)
        return 2
    variants = (*WIDTHS, REMOVED)

    # NETLISTS
    spices = {}
    try:
        for width in WIDTHS:
            check_width(sizes, width)
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            built = list(pool.map(_build, [(sizes, width) for width in variants]))
        base, removed = built[-1]
        texts = {**dict(zip(WIDTHS, built[:-1])), REMOVED: removed}
        for width, text in texts.items():
            check_changes(base, text, width)
            name = "removed" if width is REMOVED else f"{width:g}um"
            spices[width] = out / "netlists" / f"uwb_lna_m6_{name}.spice"
            spices[width].parent.mkdir(parents=True, exist_ok=True)
            spices[width].write_text(text)
    except (StudyError, design.ParamsError) as error:
        print(f"m6_sweep: {error}", file=sys.stderr)
        return 1

    # RUNS
    jobs = [(width, point) for point in POINTS for width in variants]

    def one(job):
        width, (corner, temp) = job
        folder = out / f"{corner}_{temp}" / spices[width].stem
        return run_point(spices[width], corner, temp, folder, with_m6=width is not REMOVED)

    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = dict(zip(jobs, pool.map(one, jobs)))
    except ngspice.MeasureError as error:
        print(f"m6_sweep: {error}", file=sys.stderr)
        return 1

    for corner, temp in POINTS:
        print(f"{corner} {temp} degC")
        print()
        rows = [(width, results[(width, (corner, temp))]) for width in variants]
        print("\n".join(point_table(rows)))
        print()
        for width, result in rows:
            if result["iip3_dbm"] is None:
                print(f"- {describe(width)}: no IIP3, {result['iip3_reason']}")
            for line in result["misses"]:
                print(f"- {describe(width)}: {line}")
        print()
    print(f"From M6 as drawn ({drawn:g} um) to M6 removed; clear is over {CLEAR_DB:g} dB or "
          f"{CLEAR_SHARE * 100:g} %:")
    print()
    print("\n".join(removal_table(results, drawn)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
