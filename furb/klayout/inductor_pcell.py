import json

import pya
from sg13g2_pycell_lib.ihp.utility_functions import inductor_minD

layout = pya.Layout()
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev")
declaration = library.layout().pcell_declaration(kind)
defaults = {parameter.name: parameter.default for parameter in declaration.get_parameters()}


def microns(text):
    return float(str(text).rstrip("u"))


turns = int(turns)
width, space, diameter = float(w), float(s), float(d)
limits = {
    "Wmin": microns(defaults["Wmin"]),
    "Smin": microns(defaults["Smin"]),
    "minNr_t": int(defaults["minNr_t"]),
    "Dmin": inductor_minD(width, space, turns, 0.01),
}
problems = []
if width < limits["Wmin"] - 1e-9:
    problems.append(f"w = {width:g} um is under the PCell's Wmin = {limits['Wmin']:g} um")
if space < limits["Smin"] - 1e-9:
    problems.append(f"s = {space:g} um is under the PCell's Smin = {limits['Smin']:g} um")
if turns < limits["minNr_t"]:
    problems.append(f"turns = {turns} is under the PCell's minNr_t = {limits['minNr_t']}")
if diameter < limits["Dmin"] - 1e-9:
    problems.append(f"d = {diameter:g} um is under {limits['Dmin']:g} um, the PCell's inductor_minD for w, s "
                    "and turns, under which it would draw another coil")

if not problems:
    pcell = layout.create_cell(kind, "SG13_dev", {"w": f"{width:g}u", "s": f"{space:g}u", "d": f"{diameter:g}u",
                                                  "nr_r": turns})
    top = layout.create_cell(cell)
    top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(out)
# the PCell's default coil and its own estimate of that coil, as the kit states them
estimate = {key: str(defaults[key]) for key in ("w", "s", "d", "nr_r", "lEstim", "rEstim")}
with open(report, "w") as handle:
    json.dump({"limits": limits, "problems": problems, "estimate": estimate}, handle)
