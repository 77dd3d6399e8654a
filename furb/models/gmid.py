"""gm/ID tables of the kit's low-voltage MOS devices at the nine points, and their lookup.

Each table is one ngspice DC sweep of VGS through furb.measure.ngspice, of one device of one finger (ng = 1) at a
finger width and length, at VDS = 0.6 V and VSB = 0, with the kit's corner section (mos_tt, mos_ss, mos_ff) at
-40, 27 or 125 degC, the points of blocks/uwb_lna/sizing.py. Voltages are source-referred and taken in the device's
own polarity, so a pmos row at vgs 0.7 V is VSG = 0.7 V at VSD = 0.6 V; every current, conductance and capacitance
is positive (PSP's operating-point values, which are polarity-normalised). Extensive figures are per um of width.

The per-um figures follow the finger width: at a fixed finger they scale with the count of fingers exactly, but at
L = 0.13 um a 5 um nmos finger carries 0.81 of the current per um of a 10 um one at VGS 0.5 V, and 0.94 of it at
gm/ID 12 /V (a 2.5 um finger 0.89), with VGS 12 to 22 mV higher (tests/test_gmid.py). So a table belongs to a finger
width as well as a length: the reference 10 um and the fingers of M1 to M4 are built, and a width from the lookup
is a count of such fingers, not rounded.

fT is gm / (2 pi Cgg) with Cgg the whole gate capacitance: PSP's cgg (intrinsic, cgs + cgd + cgb) plus its overlap
capacitances cgsol and cgdol, which PSP gives apart (it has no cgbol); their sum matches the gate current of a 1 MHz
AC run (tests/test_gmid.py).
"""
import argparse
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from furb.measure import ngspice

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build" / "gmid"

# the kit's subcircuit and the name of its PSP instance inside it
DEVICES = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}
# every MOS length of blocks/uwb_lna/sizing.py SIZES (tests/test_gmid.py holds them to it), in um
LENGTHS = (0.13, 0.5, 1.0, 2.0, 4.0, 10.0)
# the reference finger, and the fingers of M1 to M4 (5 and 2.5 um), in um
REFERENCE_FINGER = 10.0
FINGERS = (10.0, 5.0, 2.5)
# the nine points as sizing.py names them, "{corner}_{temp}"; only the MOS section acts on a lone device
CORNERS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"}
TEMPS = (-40, 27, 125)
VDS = 0.6
VSB = 0.0
VGS_MAX = 1.2
VGS_STEP = 0.005
ROWS = round(VGS_MAX / VGS_STEP) + 1

QUANTITIES = ("ids", "gm", "gmb", "gds", "cgg", "cgsol", "cgdol", "vth")
COLUMNS = ("vgs_v", "id_a_per_um", "gm_s_per_um", "gmb_s_per_um", "gds_s_per_um", "gm_id_per_v", "cgg_f_per_um",
           "ft_hz", "vth_v")
# interpolated on a log scale between rows: exponential in weak inversion
LOGARITHMIC = ("id_a_per_um", "gm_s_per_um", "gmb_s_per_um", "gds_s_per_um")
ECHO = re.compile(r'^"?(x\d+)\s+(\w+):\s*(.*?)"?$')


class TableError(ValueError):
    """A table file that is missing, garbled or not the one asked for."""


def _um(value):
    """10 -> 10u, 2.5 -> 2u5, 0.13 -> 0u13, as the grid names its cells."""
    text = f"{value:g}"
    return text.replace(".", "u") if "." in text else f"{text}u"


def point_name(corner, temp):
    """The point's name as sizing.py gives it; an unknown corner or temperature is refused."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}; the tables hold {', '.join(CORNERS)}")
    if not isinstance(temp, (int, float)) or temp not in TEMPS:
        raise ValueError(f"unknown temperature {temp!r} degC; the tables hold {', '.join(map(str, TEMPS))} degC")
    return f"{corner}_{int(temp)}"


def _known(value, known, what):
    for item in known:
        if isinstance(value, (int, float)) and math.isclose(value, item, rel_tol=1e-9):
            return item
    raise ValueError(f"unknown {what} {value!r} um; the tables hold {', '.join(f'{item:g}' for item in known)} um")


def _device(device):
    if device not in DEVICES:
        raise ValueError(f"unknown device {device!r}; the tables hold {', '.join(DEVICES)}")
    return device


def table_path(device, length, corner, temp, finger=REFERENCE_FINGER, folder=FOLDER):
    """The CSV of one table: FOLDER/DEVICE_wFINGER_lLENGTH_POINT.csv."""
    _device(device)
    length = _known(length, LENGTHS, "length")
    finger = _known(finger, FINGERS, "finger width")
    return Path(folder) / f"{device}_w{_um(finger)}_l{_um(length)}_{point_name(corner, temp)}.csv"


# BUILD
def _instances(lengths, fingers):
    return {f"x{index}": (length, finger) for index, (length, finger) in
            enumerate((length, finger) for length in lengths for finger in fingers)}


def sweep(device, corner, temp, lengths=LENGTHS, fingers=FINGERS):
    """One ngspice DC sweep of every (length, finger) of a device at one point, one instance each on a shared gate
    and drain; returns {(length, finger): {column: array}}."""
    _device(device)
    point_name(corner, temp)
    sign = -1 if device.endswith("pmos") else 1
    instances = _instances(lengths, fingers)
    inner = DEVICES[device]
    lines = [f"gm/ID sweep of {device} at {corner} {temp} degC", f".temp {temp}", "Vg g 0 0", f"Vd d 0 {sign * VDS}",
             f"Vb b 0 {-sign * VSB}"]
    lines += [f"{name} d g 0 b {device} w={finger:g}u l={length:g}u ng=1" for name, (length, finger) in instances.items()]
    vectors = {(name, quantity): f"@n.{name}.{inner}[{quantity}]" for name in instances for quantity in QUANTITIES}
    lines += [".control", "set num_threads=1", "save g " + " ".join(vectors.values()),
              f"dc Vg 0 {sign * VGS_MAX:g} {sign * VGS_STEP:g}", 'echo "x0 vg: $&g"']
    lines += [f'echo "{name} {quantity}: $&{vector}"' for (name, quantity), vector in vectors.items()]
    lines += [".endc", ".end"]
    found = {}
    for line in ngspice.run(lines, {"mos": CORNERS[corner]}).splitlines():
        match = ECHO.match(line.strip())
        if match:
            name, quantity, values = match.groups()
            found[(name, quantity)] = np.array([float(value) for value in values.split()])
    vgs = sign * found[("x0", "vg")]
    if len(vgs) != ROWS:
        raise ngspice.MeasureError(f"{device} {corner} {temp}: {len(vgs)} sweep points, not {ROWS}")
    tables = {}
    for name, (length, finger) in instances.items():
        raw = {}
        for quantity in QUANTITIES:
            if (name, quantity) not in found or len(found[(name, quantity)]) != ROWS:
                raise ngspice.MeasureError(f"{device} {corner} {temp}: no sweep of {quantity} for l={length:g} um")
            raw[quantity] = found[(name, quantity)]
        cgg = raw["cgg"] + raw["cgsol"] + raw["cgdol"]
        tables[(length, finger)] = {
            "vgs_v": vgs, "id_a_per_um": raw["ids"] / finger, "gm_s_per_um": raw["gm"] / finger,
            "gmb_s_per_um": raw["gmb"] / finger, "gds_s_per_um": raw["gds"] / finger,
            "gm_id_per_v": raw["gm"] / raw["ids"], "cgg_f_per_um": cgg / finger,
            "ft_hz": raw["gm"] / (2 * math.pi * cgg), "vth_v": raw["vth"]}
    return tables


def write(path, device, corner, temp, length, finger, columns):
    lines = [f"# gm/ID table written by furb/models/gmid.py from an ngspice DC sweep of the kit's model; do not edit",
             f"# device = {device}", f"# point = {point_name(corner, temp)}", f"# section = {CORNERS[corner]}",
             f"# temp_c = {temp}", f"# l_um = {length:g}", f"# finger_w_um = {finger:g}", "# ng = 1",
             f"# vds_v = {VDS:g}", f"# vsb_v = {VSB:g}",
             "# convention = source-referred in the device's own polarity (pmos: vgs is VSG at VSD = vds_v); "
             "id, gm, gmb, gds and cgg per um of width",
             "# cgg = PSP cgg + cgsol + cgdol, the whole gate capacitance; ft = gm / (2 pi cgg)",
             ",".join(COLUMNS)]
    rows = zip(*(columns[column] for column in COLUMNS))
    lines += [",".join(f"{value:.6g}" for value in row) for row in rows]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def build(folder=FOLDER, devices=tuple(DEVICES), points=None, lengths=LENGTHS, fingers=FINGERS, jobs=1):
    """Every table of the devices at the points (corner, temp), default the nine; one ngspice run a device and a
    point, jobs runs at a time. Returns the paths written."""
    points = list(points or [(corner, temp) for corner in CORNERS for temp in TEMPS])
    runs = [(device, corner, temp) for device in devices for corner, temp in points]

    def one(run):
        device, corner, temp = run
        written = []
        for (length, finger), columns in sweep(device, corner, temp, lengths, fingers).items():
            path = table_path(device, length, corner, temp, finger, folder)
            write(path, device, corner, temp, length, finger, columns)
            written.append(path)
        return written

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return [path for written in pool.map(one, runs) for path in written]


# READ
class Table:
    """One table read from its CSV, with its header checked against what was asked for."""

    def __init__(self, path, device, length, corner, temp, finger):
        self.path = Path(path)
        if not self.path.is_file():
            raise TableError(f"{self.path}: no gm/ID table for {device} l={length:g} um finger {finger:g} um at "
                             f"{point_name(corner, temp)}; build the tables with `make gmid`")
        expect = {"device": device, "point": point_name(corner, temp), "section": CORNERS[corner],
                  "temp_c": float(temp), "l_um": float(length), "finger_w_um": float(finger), "ng": 1.0,
                  "vds_v": VDS, "vsb_v": VSB}
        header, rows = {}, []
        for number, line in enumerate(self.path.read_text().splitlines(), 1):
            if line.startswith("#"):
                key, _, value = line[1:].partition("=")
                header[key.strip()] = value.strip()
            elif not rows and line.strip() == ",".join(COLUMNS):
                rows.append(None)
            elif rows:
                fields = line.split(",")
                try:
                    values = [float(field) for field in fields]
                except ValueError:
                    values = []
                if len(values) != len(COLUMNS) or not all(math.isfinite(value) for value in values):
                    raise TableError(f"{self.path}:{number}: garbled row {line[:60]!r}, expected {len(COLUMNS)} numbers")
                rows.append(values)
            elif line.strip():
                raise TableError(f"{self.path}:{number}: garbled table, expected the column row {','.join(COLUMNS)}")
        if not rows:
            raise TableError(f"{self.path}: garbled table, no column row {','.join(COLUMNS)}")
        for key, value in expect.items():
            if key not in header:
                raise TableError(f"{self.path}: garbled table, its header lacks {key}")
            found = header[key]
            if isinstance(value, float):
                try:
                    same = math.isclose(float(found), value, rel_tol=1e-9, abs_tol=1e-12)
                except ValueError:
                    same = False
            else:
                same = found == value
            if not same:
                raise TableError(f"{self.path}: header {key} = {found}, expected {value}")
        if len(rows) - 1 != ROWS:
            raise TableError(f"{self.path}: {len(rows) - 1} rows, expected {ROWS} (VGS 0 to {VGS_MAX:g} V)")
        data = np.array(rows[1:])
        self.columns = {column: data[:, index] for index, column in enumerate(COLUMNS)}
        self.device, self.length, self.finger, self.point = device, float(length), float(finger), expect["point"]
        vgs, current, gm_id = (self.columns[column] for column in ("vgs_v", "id_a_per_um", "gm_id_per_v"))
        if np.any(np.diff(vgs) <= 0) or np.any(current <= 0):
            raise TableError(f"{self.path}: garbled table, vgs must rise and id stay positive")
        # the monotone part: back from the strong-inversion end for as long as gm/ID rises, which ends at its peak
        # (below the peak, gm/ID falls with VGS towards the leakage floor of the model)
        start = len(gm_id) - 1
        while start > 0 and gm_id[start - 1] > gm_id[start]:
            start -= 1
        self.monotone = slice(start, len(gm_id))
        if start > len(gm_id) - 2 or np.any(np.diff(current[self.monotone]) <= 0) or np.any(
                self.columns["gm_s_per_um"][self.monotone] <= 0):
            raise TableError(f"{self.path}: garbled table, gm/ID does not fall with VGS towards strong inversion")

    def __repr__(self):
        return f"Table({self.device}, l={self.length:g} um, finger {self.finger:g} um, {self.point})"

    def gm_id_range(self):
        """(strong-inversion end, weak-inversion end) of gm/ID in 1/V over the monotone part."""
        gm_id = self.columns["gm_id_per_v"][self.monotone]
        return float(gm_id[-1]), float(gm_id[0])

    def density_range(self):
        """(least, largest) current density in A/um over the monotone part."""
        current = self.columns["id_a_per_um"][self.monotone]
        return float(current[0]), float(current[-1])

    def at_vgs(self, vgs):
        """Every column at vgs, interpolated between rows (log scale for the currents and conductances)."""
        table = self.columns["vgs_v"]
        if not table[0] <= vgs <= table[-1]:
            raise ValueError(f"{self}: vgs {vgs:g} V outside the table's {table[0]:g} to {table[-1]:g} V")
        row = min(int(np.searchsorted(table, vgs, side="right")) - 1, len(table) - 2)
        share = (vgs - table[row]) / (table[row + 1] - table[row])
        found = {}
        for column in COLUMNS:
            low, high = self.columns[column][row:row + 2]
            if column in LOGARITHMIC and low > 0 and high > 0:
                found[column] = float(math.exp(math.log(low) + share * (math.log(high) - math.log(low))))
            else:
                found[column] = float(low + share * (high - low))
        found["vgs_v"] = float(vgs)
        return found

    def at_gm_id(self, gm_id):
        """Every column where gm/ID equals gm_id on the monotone part; outside it the request is refused."""
        low, high = self.gm_id_range()
        if not isinstance(gm_id, (int, float)) or not math.isfinite(gm_id):
            raise ValueError(f"{self}: gm/ID {gm_id!r} is no number")
        if gm_id > high:
            raise ValueError(f"{self}: gm/ID {gm_id:g} /V above the table's weak-inversion end {high:.3f} /V")
        if gm_id < low:
            raise ValueError(f"{self}: gm/ID {gm_id:g} /V below the table's strong-inversion end {low:.3f} /V")
        part = self.monotone
        vgs = float(np.interp(gm_id, self.columns["gm_id_per_v"][part][::-1], self.columns["vgs_v"][part][::-1]))
        return self.at_vgs(vgs)

    def at_density(self, density):
        """Every column at a current density in A/um, on the monotone part; outside it the request is refused."""
        low, high = self.density_range()
        if density < low:
            raise ValueError(f"{self}: current density {density:.4g} A/um below the table's weak-inversion end "
                             f"{low:.4g} A/um (gm/ID's peak)")
        if density > high:
            raise ValueError(f"{self}: current density {density:.4g} A/um above the table's strong-inversion end "
                             f"{high:.4g} A/um (VGS {VGS_MAX:g} V)")
        part = self.monotone
        vgs = float(np.interp(math.log(density), np.log(self.columns["id_a_per_um"][part]),
                              self.columns["vgs_v"][part]))
        return self.at_vgs(vgs)


def load(device, length, corner, temp, finger=REFERENCE_FINGER, folder=FOLDER):
    """The table of a device, length, corner and temperature (and finger width, default the reference)."""
    path = table_path(device, length, corner, temp, finger, folder)
    return Table(path, device, length, corner, temp, finger)


def _positive(value, what):
    if not isinstance(value, (int, float)) or not value > 0 or not math.isfinite(value):
        raise ValueError(f"{what} {value!r} must be a positive number")
    return float(value)


def density(device, length, corner, temp, gm_id, finger=REFERENCE_FINGER, folder=FOLDER):
    """Current density in A/um of width at a target gm/ID in 1/V."""
    return load(device, length, corner, temp, finger, folder).at_gm_id(gm_id)["id_a_per_um"]


def _sized(table, gm_id, current):
    found = table.at_gm_id(gm_id)
    w = current / found["id_a_per_um"]
    return {"w_um": w, "fingers": w / table.finger, "id_a": current, "gm_s": gm_id * current,
            "vgs_v": found["vgs_v"], "id_a_per_um": found["id_a_per_um"], "ft_hz": found["ft_hz"]}


def width_for_gm(device, length, corner, temp, gm_id, gm, finger=REFERENCE_FINGER, folder=FOLDER):
    """The width in um (and its count of fingers, not rounded) that gives gm in S at gm/ID in 1/V, with its current,
    VGS and fT: {w_um, fingers, id_a, gm_s, vgs_v, id_a_per_um, ft_hz}."""
    gm = _positive(gm, "gm")
    table = load(device, length, corner, temp, finger, folder)
    table.at_gm_id(gm_id)
    return _sized(table, gm_id, gm / gm_id)


def width_for_current(device, length, corner, temp, gm_id, current, finger=REFERENCE_FINGER, folder=FOLDER):
    """The width in um that carries current in A at gm/ID in 1/V; the same record as width_for_gm."""
    current = _positive(current, "current")
    table = load(device, length, corner, temp, finger, folder)
    return _sized(table, gm_id, current)


def small_signal(device, length, corner, temp, w, current, finger=REFERENCE_FINGER, folder=FOLDER):
    """gm, gmb, gds in S, gm/ID in 1/V, VGS and fT of a device of width w um carrying current A:
    {gm_s, gmb_s, gds_s, gm_id_per_v, vgs_v, ft_hz}."""
    w = _positive(w, "width")
    current = _positive(current, "current")
    found = load(device, length, corner, temp, finger, folder).at_density(current / w)
    gm = found["gm_s_per_um"] * w
    return {"gm_s": gm, "gmb_s": found["gmb_s_per_um"] * w, "gds_s": found["gds_s_per_um"] * w,
            "gm_id_per_v": gm / current, "vgs_v": found["vgs_v"], "ft_hz": found["ft_hz"]}


def show(device, length, finger, densities, folder=FOLDER):
    """Markdown rows of VGS, gm/ID and fT at current densities in uA/um, at the nine points, from built tables."""
    lines = ["| point | uA/um | VGS V | gm/ID /V | fT GHz |", "|---|---:|---:|---:|---:|"]
    for corner in CORNERS:
        for temp in TEMPS:
            table = load(device, length, corner, temp, finger, folder)
            for value in densities:
                found = table.at_density(value * 1e-6)
                lines.append(f"| {table.point} | {value:g} | {found['vgs_v']:.3f} | "
                             f"{found['gm_s_per_um'] / found['id_a_per_um']:.2f} | {found['ft_hz'] / 1e9:.1f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="write the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at the nine "
                                                 "points, or show one device's from them")
    parser.add_argument("--out", default=str(FOLDER), help="folder of the tables")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time, one thread each")
    parser.add_argument("--show", nargs=3, metavar=("DEVICE", "L_UM", "FINGER_UM"),
                        help="print VGS, gm/ID and fT at --densities from the built tables instead")
    parser.add_argument("--densities", default="1,4.2,10,30", help="current densities in uA/um, for --show")
    args = parser.parse_args()
    if args.show:
        device, length, finger = args.show
        print(show(device, float(length), float(finger), [float(value) for value in args.densities.split(",")],
                   args.out))
        return
    start = time.monotonic()
    written = build(args.out, jobs=args.jobs)
    print(f"{len(written)} gm/ID tables in {args.out} ({time.monotonic() - start:.1f} s)")


if __name__ == "__main__":
    main()
