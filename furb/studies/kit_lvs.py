import argparse
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

from furb import build, grid
from furb.kit import KitError, load

DECK = "libs.tech/klayout/tech/lvs/run_lvs.py"
WORKERS = 2
TIMEOUT = 300  # s, against a hang only; the slowest cell took under 6 s with two runs at a time
MATCH = "Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"


class StudyError(RuntimeError):
    pass


# THE DECK'S VERDICT
def verdict(log):
    """match or mismatch, from the deck's own log of one cell."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise StudyError(f"no log of the deck at {log} ({error.strerror})") from None
    found = [word for word, line in (("match", MATCH), ("mismatch", MISMATCH)) if line in text]
    if len(found) != 1:
        raise StudyError(f"the deck's log {log} gives no single verdict")
    return found[0]


def _device(device):
    kind = device.device_class()
    names = {net.expanded_name() if net else None
             for net in (device.net_for_terminal(terminal.id()) for terminal in kind.terminal_definitions())}
    shorted = f", every terminal on {names.pop()}" if len(names) == 1 and None not in names else ""
    return f"{device.expanded_name()} ({kind.name.lower()}{shorted})"


def _differences(layout, schematic):
    """The compared parameters that differ, as layout and schematic values."""
    found = []
    for item in layout.device_class().parameter_definitions():
        ours, theirs = layout.parameter(item.name), schematic.parameter(item.name)
        if item.is_primary and ours != theirs:
            found.append(f"{item.name} {ours:g} in the layout, {theirs:g} in the schematic")
    return ", ".join(found) or "no compared parameter differs"


def reasons(lvsdb):
    """What the cross-reference of the deck's database holds unmatched, in short phrases."""
    if not Path(lvsdb).is_file():
        raise StudyError(f"no database of the deck at {lvsdb}")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except RuntimeError as error:
        raise StudyError(f"database of the deck unreadable: {lvsdb} ({error})") from None
    xref = lvs.xref()
    if xref is None:
        raise StudyError(f"database of the deck holds no cross-reference: {lvsdb}")
    circuits = list(xref.each_circuit_pair())
    if not circuits:
        return ["neither netlist holds a circuit"]
    found = []
    bad = (db.NetlistCrossReference.Mismatch, db.NetlistCrossReference.NoMatch)
    for circuit in circuits:
        only_schematic, only_layout = [], []
        for pair in xref.each_device_pair(circuit):
            layout, schematic = pair.first(), pair.second()
            if layout is None:
                only_schematic.append(schematic)
            elif schematic is None:
                only_layout.append(layout)
            elif pair.status() in bad:
                found.append(f"{_device(schematic)} differs: {_differences(layout, schematic)}")

        # the deck leaves a device of other sizes unpaired, so unpaired devices of one class are set side by side
        for schematic in list(only_schematic):
            kind = schematic.device_class().name.lower()
            layout = next((each for each in only_layout if each.device_class().name.lower() == kind), None)
            if layout is not None:
                only_schematic.remove(schematic)
                only_layout.remove(layout)
                found.append(f"{_device(schematic)} against {layout.expanded_name()} of the layout: "
                             f"{_differences(layout, schematic)}")
        if only_schematic:
            found.append("no layout device for " + ", ".join(map(_device, only_schematic)))
        if only_layout:
            found.append("no schematic device for " + ", ".join(map(_device, only_layout)))
        nets = dict.fromkeys((pair.second() or pair.first()).expanded_name()
                             for pair in xref.each_net_pair(circuit) if pair.status() in bad)
        if nets:
            found.append("nets unmatched: " + ", ".join(nets))
        pins = dict.fromkeys((pair.second() or pair.first()).expanded_name() for pair in xref.each_pin_pair(circuit)
                             if pair.status() in bad or pair.first() is None or pair.second() is None)
        if pins:
            found.append("pins unmatched: " + ", ".join(pins))
    return found


# ONE CELL
def run_deck(name, gds, netlist, run, kit):
    """The kit's deck on one layout and netlist, into the folder run; returns the verdict and its reasons."""
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise StudyError("PYTHON_EXE is not set; the kit's run script needs its klayout module")
    # a log or database left from an earlier run must not stand in for this one
    run = Path(run)
    shutil.rmtree(run, ignore_errors=True)
    environment = {**os.environ, "KLAYOUT_PATH": str(kit.root / "libs.tech" / "klayout")}
    arguments = [python, str(kit.root / DECK), f"--layout={gds}", f"--netlist={netlist}", f"--run_dir={run}",
                 f"--topcell={name}"]
    try:
        result = subprocess.run(arguments, capture_output=True, text=True, timeout=TIMEOUT, env=environment)
    except subprocess.TimeoutExpired:
        raise StudyError(f"the deck did not end within {TIMEOUT} s") from None
    run.mkdir(parents=True, exist_ok=True)
    (run / "deck.txt").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise StudyError(f"the deck's run script exited {result.returncode}")
    outcome = verdict(run / f"{name}.log")
    found = reasons(run / f"{name}.lvsdb")
    if outcome == "match" and found:
        raise StudyError("the deck's log says match, its database holds " + "; ".join(found))
    if outcome == "mismatch" and not found:
        found = ["the cross-reference holds no unmatched item; see the deck's log"]
    return outcome, found


def run_cell(name, out, kit):
    folder = Path(out) / name
    folder.mkdir(parents=True, exist_ok=True)
    cell = build.build(name, folder)
    netlist = folder / f"{name}.cir"
    netlist.write_text(cell.lvs_spice())
    outcome, found = run_deck(name, folder / "gds" / f"{name}.gds", netlist, folder / "run", kit)
    return outcome, found, len(cell.devices)


def study(names, out, kit):
    def one(name):
        try:
            outcome, found, devices = run_cell(name, out, kit)
        except (StudyError, KitError, ValueError, RuntimeError, OSError) as error:
            return name, "error", [str(error)], None
        return name, outcome, found, devices

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(one, names))


def table(rows):
    lines = ["| Cell | Devices | Kit LVS | Reason |", "|---|---:|---|---|"]
    for name, outcome, found, devices in rows:
        count = "-" if devices is None else str(devices)
        lines.append(f"| {name} | {count} | {outcome} | {'; '.join(found)} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="the kit's KLayout LVS deck on grid cells and their LVS netlists")
    parser.add_argument("cells", nargs="*", help="grid cell names; every grid cell when none is given")
    parser.add_argument("--out", default="build/kit_lvs", help="one run folder per cell is made here")
    args = parser.parse_args()
    names = args.cells or grid.names()
    unknown = [name for name in names if name not in grid.names()]
    if unknown:
        parser.error(f"not in the grid: {', '.join(unknown)}")
    rows = study(names, args.out, load())
    print(table(rows))
    matched = sum(outcome == "match" for _, outcome, _, _ in rows)
    print(f"\n{matched} of {len(rows)} cells match under the kit's deck")
    if any(outcome == "error" for _, outcome, _, _ in rows):
        sys.exit(1)


if __name__ == "__main__":
    main()
