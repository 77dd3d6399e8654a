import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from blocks.uwb_lna import benches, design, sizing  # noqa: E402
from furb.measure import ngspice  # noqa: E402
from furb.measure.noise import SOURCE_OHM, T0, source  # noqa: E402
from furb.measure.rf import SWEEP  # noqa: E402

FREQUENCIES = (3.9e9, 6e9, 10.6e9)
STEP = 1e8                    # Hz, the band sweep of the shares
SUM_TOLERANCE = 0.5           # percent
NF_TOLERANCE = 0.1            # dB
RAW = "noise1.raw"
SOURCE = "rsource"

# every instance of design.py's bias, start-up, trim and power-down sections, lumped as one row
BIAS = {"MP", "MN1", "MN2", "RS", "MRS", "MSU1", "MSU2", "MSU3", "MB1", "MC1", "R1R", "RSR", "RSH", "MSK", "RG1",
        "CG1", "MR3", "MR4", "MPDP", "MPDN", "MPU", "MFD", *(f"MT{bit}" for bit in range(3)),
        *(f"MTP{bit}" for bit in range(3)), *(f"MTN{bit}" for bit in range(3)),
        *(f"MPD{index}" for index in range(1, 7))}


class StudyError(RuntimeError):
    pass


# RAW FILE
def read_raw(path):
    """Vector names and values (points by vectors) of one real plot in ngspice's ASCII raw format."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}") from None
    head, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise StudyError(f"{path.name}: no Values section")
    counts = {}
    for key in ("Variables", "Points"):
        match = re.search(rf"^No\. {key}: (\d+)$", head, re.MULTILINE)
        if not match:
            raise StudyError(f"{path.name}: no 'No. {key}' line")
        counts[key] = int(match.group(1))
    if not re.search(r"^Flags: real$", head, re.MULTILINE):
        raise StudyError(f"{path.name}: not a real plot")

    # names may hold spaces (the kit's resistor sources), so the fields are split on tabs
    names = []
    for line in head.partition("\nVariables:\n")[2].splitlines():
        fields = line.split("\t")
        if len(fields) != 4 or fields[0] or fields[1] != str(len(names)):
            raise StudyError(f"{path.name}: unparsed variable line {line.strip()!r}")
        names.append(fields[2])
    if len(names) != counts["Variables"]:
        raise StudyError(f"{path.name}: {len(names)} variables listed, the header says {counts['Variables']}")

    fields = body.split()
    width = counts["Variables"] + 1
    if len(fields) != counts["Points"] * width:
        raise StudyError(f"{path.name}: {len(fields)} values, not {counts['Points']} points of {width}")
    try:
        values = np.array([float(field) for field in fields]).reshape(counts["Points"], width)
    except ValueError as error:
        raise StudyError(f"{path.name}: unparsed value ({error})") from None
    if not np.array_equal(values[:, 0], np.arange(counts["Points"])):
        raise StudyError(f"{path.name}: points are not numbered 0 to {counts['Points'] - 1}")
    if not np.all(np.isfinite(values)):
        raise StudyError(f"{path.name}: a value is not finite")
    return names, values[:, 1:]


# CONTRIBUTIONS
def contributions(names, values):
    """Frequencies, ngspice's total output noise and each element's own, in V^2/Hz.

    Every element has a vector onoise_NAME and one onoise_NAME_SOURCE for each of its noise sources, so the
    elements are the names that others extend. The kit's PSP devices list _flicker twice, so names repeat."""
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, []).append(index)
    for name in ("frequency", "onoise_spectrum"):
        if name not in columns:
            raise StudyError(f"no vector {name} in the noise plot")
    outputs = [name for name in columns if name.startswith("onoise_") and name != "onoise_spectrum"]
    elements = [name for name in outputs if any(other.startswith(name + "_") for other in outputs)]
    if not elements:
        raise StudyError("no element's output noise in the noise plot")
    for name in elements:
        if len(columns[name]) != 1:
            raise StudyError(f"element vector {name} is written {len(columns[name])} times")
    frequency = values[:, columns["frequency"][0]]
    total = values[:, columns["onoise_spectrum"][0]] ** 2
    each = {name.removeprefix("onoise_"): values[:, columns[name][0]] ** 2 for name in elements}
    return frequency, total, each


def instance_of(element):
    """The block instance an element of the bench lies in, or the bench element's own name."""
    parts = element.split(".")
    if len(parts) == 1:
        return parts[0]
    if len(parts) < 3 or parts[1] != "xdut" or not parts[2].startswith("x"):
        raise StudyError(f"element {element} lies in no instance of the block")
    return parts[2][1:].upper()


def block_group(element):
    """instance_of, with the bias lumped as "bias" and the source resistor as "source"."""
    name = instance_of(element)
    if name == SOURCE:
        return "source"
    return "bias" if name in BIAS else name


def pick(frequency, wanted):
    """Index of each wanted frequency in the sweep; one off the sweep fails."""
    found = []
    for target in wanted:
        index = int(np.argmin(np.abs(frequency - target)))
        if abs(frequency[index] - target) > 1.0:
            raise StudyError(f"{target:g} Hz is no point of the sweep")
        found.append(index)
    return found


def shares(total, each, picks, group=block_group):
    """Share in percent of the total output noise of every group at the picked points, and each group's noise in
    V^2/Hz there."""
    if np.any(total[picks] <= 0):
        raise StudyError("the total output noise is zero at a wanted frequency")
    noise = {}
    for element, density in each.items():
        name = group(element)
        noise[name] = noise.get(name, 0) + density[picks]
    percent = {name: 100 * density / total[picks] for name, density in noise.items()}
    return percent, noise


def check_sum(percent, tolerance=SUM_TOLERANCE):
    """The shares' sum at each frequency; one more than tolerance off 100 % fails."""
    summed = sum(percent.values())
    worst = float(np.max(np.abs(summed - 100)))
    if worst > tolerance:
        raise StudyError(f"the shares sum to {', '.join(f'{value:.2f}' for value in summed)} %, "
                         f"more than {tolerance:g} % off 100 %")
    return summed


def noise_figure(noise, source_group="source"):
    """NF in dB as 10 log10 of the summed output noise over the source's own."""
    if source_group not in noise:
        raise StudyError(f"no group {source_group} among the contributions")
    summed = sum(noise.values())
    if np.any(noise[source_group] <= 0):
        raise StudyError("the source gives no output noise")
    return 10 * np.log10(summed / noise[source_group])


def check_noise_figure(from_shares, from_bench, tolerance=NF_TOLERANCE):
    worst = float(np.max(np.abs(np.asarray(from_shares) - np.asarray(from_bench))))
    if worst > tolerance:
        raise StudyError(f"NF from the shares {', '.join(f'{value:.3f}' for value in from_shares)} dB against the "
                         f"noise bench's {', '.join(f'{value:.3f}' for value in from_bench)} dB, "
                         f"{worst:.3f} dB apart, over {tolerance:g} dB")
    return worst


# DECKS
def _bench():
    """Title and netlist lines of the noise bench, without its control block."""
    lines = benches.noise_deck().splitlines()
    return lines[0], lines[1:lines.index(".control")], lines[lines.index(".control"):]


def shares_deck(spice, temp, low=FREQUENCIES[0], high=FREQUENCIES[-1]):
    """The noise bench with its source resistor noisy at T0, and a noise sweep that writes every element's output
    noise to RAW."""
    title, netlist, _ = _bench()
    quiet = source("rfin")[1]
    if quiet not in netlist:
        raise StudyError(f"the noise bench has no line {quiet!r} to make noisy")
    # dtemp carries the noise temperature, where temp= would give neither T0 nor the circuit's
    noisy = f"{quiet.split(' noisy=')[0]} dtemp={T0 - (temp + 273.15):.6g}"
    netlist = [noisy if line == quiet else line for line in netlist]
    points = round((high - low) / STEP) + 1
    control = [".control", "set num_threads=1", "op", "let shares_node = v(rfout)",
               f"noise v(rfout) vsource lin {points} {low:g} {high:g} 1", "setplot noise1",
               "set filetype=ascii", f"write {RAW}", ".endc", ".end"]
    return [f"{title}, every element's share"] + sizing.bench_head(spice, temp) + netlist + control


def bench_deck(spice, temp, wanted=FREQUENCIES):
    """The noise bench as written, printing its own NF at each wanted frequency."""
    title, netlist, control = _bench()
    start, _, step = SWEEP
    picks = []
    for count, target in enumerate(wanted):
        index = round((target - start) / step)
        picks += [f"let nf_at_{count} = nf_max_db_each[{index}]", f'echo "nf_at_{count} = $&nf_at_{count}"',
                  f"let hz_at_{count} = real(frequency[{index}])", f'echo "hz_at_{count} = $&hz_at_{count}"']
    end = control.index(".endc")
    return [title] + sizing.bench_head(spice, temp) + netlist + control[:end] + ["setplot noise1"] + picks + control[end:]


def bench_noise_figure(spice, corner, temp, wanted=FREQUENCIES, folder=None):
    found = ngspice.figures(ngspice.run(bench_deck(spice, temp, wanted), _sections(corner), folder=folder))
    values = []
    for count, target in enumerate(wanted):
        if abs(ngspice.require(found, f"hz_at_{count}") - target) > 1.0:
            raise StudyError(f"the bench's sweep has no point at {target:g} Hz")
        values.append(ngspice.require(found, f"nf_at_{count}"))
    return np.array(values)


def _sections(corner):
    if corner not in sizing.CORNERS:
        raise StudyError(f"no corner {corner}: {', '.join(sizing.CORNERS)}")
    return dict(zip(("mos", "res", "cap"), sizing.CORNERS[corner]))


# TABLE
def order(block, groups):
    """The block's instances in design order, then bias, then the source."""
    names = [name for name in block.instances if name in groups]
    names += [name for name in ("bias", "source") if name in groups]
    return names + sorted(set(groups) - set(names))


def table(percent, names, summed, from_shares, from_bench, wanted=FREQUENCIES):
    heads = [f"{target / 1e9:g} GHz" for target in wanted]
    lines = ["| Instance | " + " | ".join(f"{head} %" for head in heads) + " |",
             "|---|" + "---:|" * len(heads)]
    for name in names:
        lines.append(f"| {name} | " + " | ".join(f"{value:.2f}" for value in percent[name]) + " |")
    lines.append("| sum | " + " | ".join(f"{value:.2f}" for value in summed) + " |")
    lines.append("| NF from the shares, dB | " + " | ".join(f"{value:.3f}" for value in from_shares) + " |")
    lines.append("| NF of the noise bench, dB | " + " | ".join(f"{value:.3f}" for value in from_bench) + " |")
    return lines


def largest_in_bias(total, each, picks):
    """The bias instance with the largest share at each picked point, as (name, percent)."""
    bias = {element: density for element, density in each.items() if block_group(element) == "bias"}
    if not bias:
        return []
    percent, _ = shares(total, bias, picks, instance_of)
    return [max(((name, value[index]) for name, value in percent.items()), key=lambda item: item[1])
            for index in range(len(picks))]


def main():
    parser = argparse.ArgumentParser(description="each instance's share of the LNA's output noise at one point")
    parser.add_argument("--corner", default="ff", choices=list(sizing.CORNERS))
    parser.add_argument("--temp", type=float, default=125, help="degC")
    parser.add_argument("--params", default=str(design.PARAMS))
    parser.add_argument("--out", default="build/noise_shares")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    temp = args.temp
    try:
        block = design.build(design.load_params(args.params)["sizes"], source=args.params)
    except design.ParamsError as error:
        print(f"noise_shares: {error}", file=sys.stderr)
        return 2
    spice = out / "uwb_lna.spice"
    spice.write_text(block.spice())

    try:
        ngspice.run(shares_deck(spice.resolve(), temp), _sections(args.corner), folder=out)
        frequency, total, each = contributions(*read_raw(out / RAW))
        picks = pick(frequency, FREQUENCIES)
        percent, noise = shares(total, each, picks)
        from_bench = bench_noise_figure(spice.resolve(), args.corner, temp)
        from_shares = noise_figure(noise)
    except (StudyError, ngspice.MeasureError) as error:
        print(f"noise_shares: {error}", file=sys.stderr)
        return 1

    summed = sum(percent.values())
    print(f"Output noise at RFOUT, {args.corner} {temp:g} degC, the {SOURCE_OHM} ohm source at {T0:g} K")
    print()
    print("\n".join(table(percent, order(block, percent), summed, from_shares, from_bench)))
    print()
    largest = largest_in_bias(total, each, picks)
    if largest:
        print("largest in bias: " + ", ".join(f"{name} {value:.2f} % at {target / 1e9:g} GHz"
                                             for (name, value), target in zip(largest, FREQUENCIES)))
    print("total output noise: " + ", ".join(f"{math.sqrt(value) * 1e9:.3f} nV/rtHz at {target / 1e9:g} GHz"
                                             for value, target in zip(total[picks], FREQUENCIES)))
    try:
        check_sum(percent)
        check_noise_figure(from_shares, from_bench)
    except StudyError as error:
        print(f"noise_shares: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
