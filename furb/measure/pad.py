import argparse
import re
import sys
from pathlib import Path

from furb import grid
from furb import kit as kits
from furb.measure import hand
from furb.measure.ngspice import MeasureError
from furb.primitives.pad import plate_geometry

EPSILON_0 = 8.854e-18  # F/um
TOLERANCE = 0.30
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)")


def stack_gap(kit, upper, lower):
    """Distance in um from the bottom of upper to the top of lower, and the series permittivity between."""
    conductors = kit.heights()[0]
    low, high = conductors[lower][1], conductors[upper][0]
    if high <= low:
        raise MeasureError(f"{upper} is not above {lower} in the stack")
    return high - low, (high - low) / kit.dielectric_depth(low, high)


def hand_ff(kit, area, perimeter, shield):
    """Parallel plate from the itf stack plus a fringe term along every edge, in fF.

    The plate term takes 1.15 A/d and every edge 1.40 (t/d)^0.222 of its length, the two terms of the
    strip-over-plane estimate of Sakurai and Tamaru, with t the TopMetal2 thickness.
    """
    distance, permittivity = stack_gap(kit, "TopMetal2", shield)
    thickness = kit.conductor("TopMetal2")["THICKNESS"]
    plate = 1.15 * area / distance
    fringe = 1.40 * (thickness / distance) ** 0.222 * perimeter
    return EPSILON_0 * permittivity * (plate + fringe) * 1e15


def extracted_ff(path, port="PAD"):
    """Sum of the extracted capacitors with one end on the port's net and the other off it, in fF."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no extracted netlist at {path}")
    total, found = 0.0, False
    for line in path.read_text().splitlines():
        if not line.startswith("C"):
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise MeasureError(f"unparsed capacitor line in {path}: {line}")
        first, second, value = match.groups()
        on_port = [node == port or node.startswith(f"{port}__") for node in (first, second)]
        if on_port.count(True) != 1:
            continue
        try:
            total += kits.si_value(value)
        except kits.KitError:
            raise MeasureError(f"unparsed capacitor value in {path}: {line}") from None
        found = True
    if not found:
        raise MeasureError(f"no capacitor on {port} in {path}")
    return total * 1e15


def main():
    parser = argparse.ArgumentParser(description="the pads' extracted capacitance against the hand value")
    parser.add_argument("netlists", help="folder of the extracted netlists, NAME.spice")
    args = parser.parse_args()
    kit = kits.load()
    from furb.build import make_cell
    missed = 0
    print("| pad | hand | extracted | deviation |")
    print("|---|---:|---:|---:|")
    for name, parameters in grid.of_primitive("pad.rf_pad"):
        area, perimeter = plate_geometry(make_cell(name))
        value = hand_ff(kit, area, perimeter, parameters["shield"])
        extracted = extracted_ff(Path(args.netlists) / f"{name}.spice")
        holds, deviation = hand.compare(extracted, value, TOLERANCE)
        print(f"| {name} | {value:.2f} fF | {extracted:.2f} fF | {deviation * 100:+.1f} % |")
        missed += not holds
    if missed:
        print(f"{missed} pad(s) outside {TOLERANCE:.0%} of the hand value")
        sys.exit(1)


if __name__ == "__main__":
    main()
