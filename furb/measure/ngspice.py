import re
import subprocess
import tempfile
from pathlib import Path

from furb import kit as kits

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
CORNERS = {"mos": "cornerMOSlv.lib", "res": "cornerRES.lib", "cap": "cornerCAP.lib"}
FIGURE = re.compile(r"^(\w+) = (.*)$")
# against a hang only; every limit of the design is a count (README, Time-outs)
TIMEOUT = 120  # s


class MeasureError(RuntimeError):
    pass


def run(lines, corners, kit_name="ihp-sg13g2", timeout=TIMEOUT, folder=None):
    """ngspice in batch on a deck of lines after a title, with the kit's corner libraries; returns stdout.

    With folder, ngspice runs there and the files a deck writes by relative name are kept."""
    kit = kits.load(kit_name)
    header = [f".lib {kit.root}/libs.tech/ngspice/models/{CORNERS[group]} {section}"
              for group, section in corners.items()]
    if folder is not None:
        Path(folder).mkdir(parents=True, exist_ok=True)
        return _run(lines, header, kit, timeout, Path(folder))
    with tempfile.TemporaryDirectory() as scratch:
        return _run(lines, header, kit, timeout, Path(scratch))


def _run(lines, header, kit, timeout, folder):
    (folder / ".spiceinit").write_text(
        "".join(f"osdi '{kit.root}/libs.tech/ngspice/osdi/{name}'\n" for name in OSDI))
    (folder / "run.sp").write_text("\n".join([lines[0]] + header + list(lines[1:])) + "\n")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except FileNotFoundError:
        raise MeasureError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice ran past {timeout} s") from None
    # a control block can carry on past an error and still exit 0
    failed = re.search(r"^\s*Error\b.*$", done.stdout + done.stderr, re.MULTILINE | re.IGNORECASE)
    if done.returncode or failed:
        reason = failed.group(0).strip() if failed else done.stdout[-400:] + done.stderr[-400:]
        raise MeasureError(f"ngspice failed (exit {done.returncode}): {reason}")
    return done.stdout


def figures(text):
    """Every 'name = number' line of ngspice output; a line of that form whose value is no number fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f"unparsed figure line: {line.strip()}") from None
    return found


def require(found, name):
    if name not in found:
        raise MeasureError(f"no figure {name} in the output")
    return found[name]
