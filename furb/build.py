import argparse
import importlib
from pathlib import Path

from furb import grid


def make_cell(name):
    _, primitive, parameters = grid.find(name)
    module_name, function_name = primitive.split(".")
    module = importlib.import_module(f"furb.primitives.{module_name}")
    return getattr(module, function_name)(name, **parameters)


def build(name, out):
    cell = make_cell(name)
    out = Path(out)
    for folder in ("gds", "spice", "sym"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    cell.write_gds(out / "gds" / f"{name}.gds")
    (out / "spice" / f"{name}.spice").write_text(cell.spice())
    (out / "sym" / f"{name}.sym").write_text(cell.symbol())
    return cell


def main():
    parser = argparse.ArgumentParser(description="build grid cells")
    parser.add_argument("cells", nargs="+", help="cell names from furb.grid")
    parser.add_argument("--out", default="build")
    args = parser.parse_args()
    for name in args.cells:
        build(name, args.out)


if __name__ == "__main__":
    main()
