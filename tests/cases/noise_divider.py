import re

from furb.measure import ngspice
from furb.studies.noise_shares import RAW


def divider(upper, lower, temp=27):
    """Two resistors in a divider from a 1 V ac source to ground, noise at the tap, written to RAW."""
    return [f"noise share hand case, {upper:g} over {lower:g} ohm", f".temp {temp}",
            "Vin in 0 dc 0 ac 1", f"Rupper in tap {upper:g}", f"Rlower tap 0 {lower:g}",
            ".control", "set num_threads=1", "noise v(tap) vin lin 3 1e9 3e9 1", "setplot noise1",
            "set filetype=ascii", f"write {RAW}", ".endc", ".end"]


def run_divider(folder, upper, lower, temp=27):
    ngspice.run(divider(upper, lower, temp), {}, folder=folder)
    return folder / RAW


def drop_vector(text, name):
    """The raw file's text with the vector name left out, counts and numbers made to agree."""
    head, _, body = text.partition("\nValues:\n")
    top, _, listed = head.partition("\nVariables:\n")
    rows = [line.split("\t") for line in listed.splitlines()]
    index = next(number for number, fields in enumerate(rows) if fields[2] == name)
    kept = [fields for number, fields in enumerate(rows) if number != index]
    listed = "\n".join("\t".join(["", str(number)] + fields[2:]) for number, fields in enumerate(kept))
    top = re.sub(r"^No\. Variables: \d+$", f"No. Variables: {len(kept)}", top, flags=re.MULTILINE)
    points = []
    for block in body.strip("\n").split("\n\n"):
        lines = block.split("\n")
        points.append("\n".join(line for number, line in enumerate(lines) if number != index))
    return f"{top}\nVariables:\n{listed}\nValues:\n" + "\n\n".join(points) + "\n\n"
