import argparse
import math

from furb import grid
from furb import kit as kits
from furb.measure import ngspice
from furb.primitives.params import check_positive, check_whole
from furb.primitives.resistor import CONNECTIONS


# HAND VALUES
def rppd_ohm(kit, w, l, units, connect):
    """Sheet resistance x squares plus the two contact ends of every unit, joined as the array is.

    A separate array gives the value of each of its units.
    """
    check_positive("w", w, "um")
    check_positive("l", l, "um")
    check_whole("units", units)
    if connect not in CONNECTIONS:
        raise ValueError(f"connect = {connect!r} is none of {', '.join(CONNECTIONS)}")
    sheet = kit.si("rppdG2_rspec")
    ends = kit.si("rppd_rzspec") / (w * 1e-6)
    unit = sheet * l / w + 2 * ends
    if connect == "series":
        return unit * units
    if connect == "parallel":
        return unit / units
    return unit


def cmim_ff(kit, w, l, units):
    """Area and perimeter capacitance of every unit, in fF."""
    check_positive("w", w, "um")
    check_positive("l", l, "um")
    check_whole("units", units)
    area = kit.si("cmim_caspec") * w * l * 1e-12
    edge = kit.si("cmim_cpspec") * 2 * (w + l) * 1e-6
    return (area + edge) * units * 1e15


def compare(measured, hand, tolerance):
    """(holds, deviation as a fraction of the hand value)."""
    for label, value in (("measured", measured), ("hand", hand)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ngspice.MeasureError(f"{label} value {value!r} is no positive number")
    deviation = measured / hand - 1
    return abs(deviation) <= tolerance, deviation


def schematic_figure(name, unit, kit_name="ihp-sg13g2"):
    """The grid cell's own schematic simulated at tt and 27 degC: ohm between A and B, or fF of TOP at 1 GHz."""
    from furb import benches
    from furb.build import make_cell
    cell = make_cell(name)
    if unit == "ohm":
        lines = ["schematic resistance"] + benches._reference(cell, "r", "SUB")
        lines += [f"Va r_a 0 {benches.RESISTOR_DRIVE:g}", "Vb r_b 0 0",
                  ".control", "set num_threads=1", "op", f"let value = {benches.RESISTOR_DRIVE:g} / -i(va)"]
        corners = {"res": "res_typ"}
    else:
        lines = ["schematic capacitance"] + benches._reference(cell, "r", "BOT")
        lines += ["Vt r_top 0 dc 0 ac 1", ".control", "set num_threads=1",
                  f"ac lin 1 {benches.CAPACITOR_FREQUENCY:g} {benches.CAPACITOR_FREQUENCY:g}",
                  f"let value = abs(imag(i(vt))) / (2 * pi * {benches.CAPACITOR_FREQUENCY:g}) * 1e15"]
        corners = {"cap": "cap_typ"}
    lines += ['echo "value = $&value"', ".endc", ".end"]
    return ngspice.require(ngspice.figures(ngspice.run(lines, corners, kit_name)), "value")


# PICKERS
def largest_series_rppd(entries):
    """The series array of the most squares among (cell, parameters) entries of rppd_array."""
    series = [(name, p) for name, p in entries if p["connect"] == "series"]
    if not series:
        raise ngspice.MeasureError("the grid holds no series rppd array to compare")
    return max(series, key=lambda item: item[1]["units"] * item[1]["l"] / item[1]["w"])


def largest_joined_cmim(entries):
    """The joined array of the most MIM area among (cell, parameters) entries of cmim_array."""
    joined = [(name, p) for name, p in entries if p["joined"]]
    if not joined:
        raise ngspice.MeasureError("the grid holds no joined MIM array to compare")
    return max(joined, key=lambda item: item[1]["cols"] * item[1]["rows"] * item[1]["w"] * item[1]["l"])


def grid_comparisons(kit_name="ihp-sg13g2"):
    """(cell, unit, hand, simulated) for the largest rppd array and the largest joined MIM array of the grid."""
    kit = kits.load(kit_name)
    rows = []
    name, p = largest_series_rppd(grid.of_primitive("resistor.rppd_array"))
    rows.append((name, "ohm", rppd_ohm(kit, p["w"], p["l"], p["units"], p["connect"]), schematic_figure(name, "ohm")))
    name, p = largest_joined_cmim(grid.of_primitive("capacitor.cmim_array"))
    rows.append((name, "fF", cmim_ff(kit, p["w"], p["l"], p["cols"] * p["rows"]), schematic_figure(name, "ff")))
    return rows


def main():
    argparse.ArgumentParser(description="hand values of the passive arrays against their schematics").parse_args()
    print("| cell | hand | schematic at tt, 27 degC | deviation |")
    print("|---|---:|---:|---:|")
    for name, unit, hand, simulated in grid_comparisons():
        print(f"| {name} | {hand:.1f} {unit} | {simulated:.1f} {unit} | {(simulated / hand - 1) * 100:+.2f} % |")


if __name__ == "__main__":
    main()
