import argparse
import os
import re
import shutil
import subprocess
from pathlib import Path

from furb.pex import coil

KPEX = Path(".venv-kpex") / "bin" / "kpex"
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s*(.*)$", re.IGNORECASE)
SUBSTRATE = "sub!"
# the kit's LVS deck and klayout-pex call every two-port coil inductor, where the schematic says inductor2
MODEL_NAMES = {"inductor": "inductor2"}


class PexError(RuntimeError):
    pass


def ports_of(text, cell):
    """Port names of the subcircuit cell in a SPICE text."""
    for line in text.splitlines():
        found = SUBCKT.match(line.strip())
        if found and found.group(1).lower() == cell.lower():
            return found.group(2).split()
    raise PexError(f"no .subckt {cell} in the netlist")


def rewrite(text, cell, ports, models, ground="VSS"):
    """The extracted netlist in the schematic's names: the substrate as the ground port, and each device under
    the model name the schematic gives it. Refused unless it has the schematic's ports and a device."""
    text = re.sub(rf"(?<!\S){re.escape(SUBSTRATE)}(?!\S)", ground, text)
    found = ports_of(text, cell)
    if [port.upper() for port in found] != [port.upper() for port in ports]:
        raise PexError(f"extracted ports {' '.join(found)} are not the schematic's {' '.join(ports)}")
    lines = []
    devices = 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0][:1] in ("X", "x"):
            devices += 1
            at = _model_at(words)
            alias = MODEL_NAMES.get(words[at].lower())
            if alias in models:
                words[at] = alias
                line = " ".join(words)
        lines.append(line)
    if not devices:
        raise PexError(f"the extracted {cell} holds no device")
    return "\n".join(lines) + "\n"


def _model_at(words):
    """Index of the model name in the words of an X line: its last word that is no parameter."""
    return max(index for index, word in enumerate(words) if "=" not in word)


def models_of(text):
    """Model names of the X lines in a SPICE text."""
    names = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0][:1] in ("X", "x"):
            names.add(words[_model_at(words)].lower())
    return names


def version(kpex=KPEX):
    run = subprocess.run([str(kpex), "--version"], capture_output=True, text=True)
    words = run.stdout.split()
    if run.returncode or not words:
        raise PexError(f"klayout-pex gives no version: {run.stderr.strip()[-300:]}")
    return words[-1]


MODES = ("RC", "CC")


def extract(cell, gds, schematic, out, kpex=KPEX, mode="RC", blackbox=False):
    """klayout-pex 2.5D on one cell, in RC mode or CC (coupled capacitance, no resistance); writes
    out/CELL.spice and out/CELL.engine. blackbox keeps the MIM caps as devices, which klayout-pex otherwise
    takes apart into their plates' parasitics and drops."""
    if mode not in MODES:
        raise PexError(f"mode {mode!r} is none of {', '.join(MODES)}")
    if not Path(kpex).is_file():
        raise PexError(f"klayout-pex is not installed at {kpex}; make setup installs it")
    for path in (gds, schematic):
        if not Path(path).is_file():
            raise PexError(f"missing input {path}")
    out = Path(out)
    folder = out / f"{cell}.run"
    shutil.rmtree(folder, ignore_errors=True)
    netlist = folder / f"{cell}.kpex.spice"
    # kpex's own netlist check refuses a schematic whose device has no model mapping in its catalog (the
    # inductors); signoff's lvs compares the netlist with the schematic instead
    command = [str(kpex), "extract", "--pdk", "ihp-sg13g2", "--2.5D", "--mode", mode, "--threads", "1",
               "--gds", str(gds), "--schematic", str(schematic), "--cell", cell, "--out-dir", str(folder),
               "-o", str(netlist), "--check", "n"] + (["--blackbox", "y"] if blackbox else [])
    # a temporary folder of the run's own, as two klayout runs can clash in a shared one
    scratch = folder / "tmp"
    scratch.mkdir(parents=True)
    run = subprocess.run(command, capture_output=True, text=True, env={**os.environ, "TMPDIR": str(scratch)})
    if run.returncode or not netlist.is_file():
        raise PexError(f"klayout-pex failed on {cell} (exit {run.returncode}): {run.stdout[-600:]}{run.stderr[-600:]}")
    source = Path(schematic).read_text()
    models = models_of(source)
    text = rewrite(netlist.read_text(), cell, ports_of(source, cell), models)
    if models & set(coil.COIL_MODELS):
        text = coil.add_capacitance(text, gds)
    (out / f"{cell}.spice").write_text(text)
    (out / f"{cell}.engine").write_text(f"klayout-pex {version(kpex)} 2.5D {mode}"
                                        f"{' with the MIM caps as devices' if blackbox else ''}\n")


def main():
    parser = argparse.ArgumentParser(description="RC extraction of a cell with klayout-pex")
    parser.add_argument("cell")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--out", default="build/pex")
    parser.add_argument("--kpex", default=str(KPEX))
    parser.add_argument("--mode", default="RC", choices=MODES)
    parser.add_argument("--blackbox", action="store_true", help="keep the MIM caps as devices")
    args = parser.parse_args()
    extract(args.cell, args.gds, args.schematic, args.out, args.kpex, args.mode, args.blackbox)


if __name__ == "__main__":
    main()
