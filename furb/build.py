import argparse
import inspect
import sys
from pathlib import Path

from furb import grid
from furb.kit import KitError
from furb.primitives import PRIMITIVES
from furb.primitives.params import parameters

USAGE = """python -m furb.build KIND NAME=VALUE ... [--name CELL] [--out DIR]
       python -m furb.build GRID_CELL ... [--out DIR]"""

EPILOG = """kinds: {kinds}
values: 2 is an integer, 0.13 a number, 1,2,4 a list, true or false a flag, anything else a word
example: python -m furb.build nmos w=2 l=0.13 nf=4 ring=0.6 --out cells""".format(kinds=", ".join(PRIMITIVES))


class BuildError(Exception):
    pass


# CELLS
def make_cell(name):
    _, primitive, values = grid.find(name)
    return PRIMITIVES[primitive.split(".")[1]](name, **values)


def paths(name, out):
    """Where build() writes each view of cell name."""
    out = Path(out)
    return {"gds": out / "gds" / f"{name}.gds", "spice": out / "spice" / f"{name}.spice",
            "sym": out / "sym" / f"{name}.sym", "lvs": out / "lvs" / f"{name}.cdl"}


def build(name, out, cell=None):
    """Writes the GDS, SPICE, symbol and kit-form LVS netlist of a grid cell, or of cell when given, under out."""
    cell = cell or make_cell(name)
    files = paths(name, out)
    for path in files.values():
        path.parent.mkdir(parents=True, exist_ok=True)
    cell.write_gds(files["gds"])
    files["spice"].write_text(cell.spice())
    files["sym"].write_text(cell.symbol())
    files["lvs"].write_text(cell.lvs_spice())
    return cell


# PARAMETERS FROM THE COMMAND LINE
def parse_value(text):
    if "," in text:
        return [parse_value(part) for part in text.split(",")]
    if text.lower() in ("true", "false"):
        return text.lower() == "true"
    for kind in (int, float):
        try:
            return kind(text)
        except ValueError:
            pass
    return text


def parse_parameters(kind, words):
    """NAME=VALUE words as the keywords of primitive kind; raises BuildError on an unknown or missing one."""
    if kind not in PRIMITIVES:
        raise BuildError(f"unknown kind {kind!r}; the kinds are {', '.join(PRIMITIVES)}")
    function = PRIMITIVES[kind]
    accepted = [name for name in parameters(function) if name != "name"]
    values = {}
    for word in words:
        key, equals, text = word.partition("=")
        if not equals or not key or not text:
            raise BuildError(f"{word!r} is no NAME=VALUE pair; {kind} takes {', '.join(accepted)}")
        if key not in accepted:
            raise BuildError(f"{kind} takes no parameter {key!r}; it takes {', '.join(accepted)}")
        if key in values:
            raise BuildError(f"{key} is given twice")
        values[key] = parse_value(text)
    signature = inspect.signature(function).parameters
    missing = [name for name in accepted if signature[name].default is inspect.Parameter.empty and name not in values]
    if missing:
        raise BuildError(f"{kind} needs {', '.join(missing)}; it takes {', '.join(accepted)}")
    return values


def _with_defaults(kind, values):
    defaults = {name: each.default for name, each in inspect.signature(PRIMITIVES[kind]).parameters.items()
                if each.default is not inspect.Parameter.empty}
    return {**defaults, **values}


NAMERS = {
    "nmos": lambda v: grid.mos_name("nmos", v["w"], v["l"], v["nf"], v["ring"]),
    "pmos": lambda v: grid.mos_name("pmos", v["w"], v["l"], v["nf"], v["ring"]),
    "mirror": lambda v: grid.mirror_name(v["kind"], v["w"], v["l"], v["nf"], v["ratios"], v["rows"], v["ring"]),
    "pair": lambda v: grid.pair_name(v["kind"], v["w"], v["l"], v["nf"], v["ring"]),
    "rppd_array": lambda v: grid.resistor_name("rppd", v["w"], v["l"], v["units"], v["connect"], v["dummies"]),
    "rsil_array": lambda v: grid.resistor_name("rsil", v["w"], v["l"], v["units"], v["connect"], v["dummies"]),
    "cmim_array": lambda v: grid.capacitor_name(v["w"], v["l"], v["cols"], v["rows"], v["joined"]),
    "guard_ring": lambda v: grid.guard_ring_name(v["kind"], v["inner_w"], v["inner_h"], v["ring"]),
    "rf_pad": lambda v: grid.pad_name(v["size"], v["shield"]),
    "inductor": lambda v: grid.inductor_name(v["kind"], v["w"], v["s"], v["d"], v["turns"]),
}


def cell_name(kind, values):
    """The grid's name for these values, or kind_cell where the values do not make one; the primitive then says
    what is wrong with them."""
    try:
        return NAMERS[kind](_with_defaults(kind, values))
    except (TypeError, ValueError, KeyError, AttributeError):
        return f"{kind}_cell"


def build_primitive(kind, words, out, name=None):
    values = parse_parameters(kind, words)
    name = name or cell_name(kind, values)
    try:
        cell = PRIMITIVES[kind](name, **values)
    except (ValueError, KitError) as error:
        raise BuildError(f"{kind}: {error}") from None
    return build(name, out, cell)


# COMMAND LINE
class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise BuildError(message)


def run(argv):
    parser = Parser(prog="python -m furb.build", usage=USAGE, epilog=EPILOG,
                    formatter_class=argparse.RawDescriptionHelpFormatter,
                    description="Build a primitive from its kind and parameters, or cells of the grid by name.")
    parser.add_argument("words", nargs="+", help="KIND NAME=VALUE ..., or grid cell names")
    parser.add_argument("--name", help="cell name; by default the grid's name for the parameters")
    # not build/, where signoff's rebuilt check holds every view against the committed ones
    parser.add_argument("--out", default="cells", help="folder for gds/, spice/, sym/ and lvs/ (default cells)")
    args = parser.parse_args(argv)

    first, rest = args.words[0], args.words[1:]
    if first in PRIMITIVES:
        cells = [build_primitive(first, rest, args.out, args.name)]
    else:
        if args.name:
            raise BuildError("--name is for a cell built from its kind and parameters")
        known = set(grid.names())
        for word in args.words:
            if word not in known:
                raise BuildError(f"{word!r} is neither a kind of primitive ({', '.join(PRIMITIVES)}) nor a grid "
                                 "cell (python -m furb.grid lists them); build any size as KIND NAME=VALUE ...")
        cells = [build(word, args.out) for word in args.words]
    for cell in cells:
        print(" ".join(str(path) for path in paths(cell.name, args.out).values()))


def main(argv=None):
    try:
        run(sys.argv[1:] if argv is None else argv)
    except BuildError as error:
        print(f"furb.build: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
