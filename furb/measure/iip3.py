import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from furb.measure.ngspice import MeasureError

TONES = (5.95e9, 6.05e9)  # Hz
LEVELS = (-40.0, -35.0)  # dBm available per tone, 15 and 10 dB under an intercept of -25 dBm
WINDOW = 20e-9  # s, whole periods of the tone spacing
STEP = 5e-12  # s, 32 points a period at the upper IM3 product
# The floor at N2D keeps falling for about 100 ns after the tones start, at 125 degC by 9 to 12 dB from 50 to
# 100 ns and by little more to 200 ns. The output's own floor clears the margin from 10 ns.
SETTLE = 100e-9  # s
SOURCE_OHM = 50.0
SLOPE, SLOPE_TOLERANCE = 3.0, 0.3  # IM3 slope, dB/dB
ON_BIN = 1e-6  # periods in the window
LENGTH = 1e-6  # relative
# wrdata prints nine significant digits, so a sample time late in a long run is good to about 1e-4 of the step
UNIFORM = 1e-3  # relative to the step
# The floor is the largest bin within FLOOR_SPAN tone spacings of the tones that no odd-order product reaches. At
# 30 dB under each IM3 bin it moves that bin by 0.28 dB at most, so the slope by 0.11 dB/dB over the two levels.
FLOOR_SPAN = 10  # tone spacings
MARGIN = 30.0  # dB
# nodes of the block read beside its output, by the suffix of their file names
NODES = {"n1d": "v(xdut.n1d)", "n2d": "v(xdut.n2d)", "rfout": "v(rfout)"}


# SOURCE AND FILES
def amplitude(level_dbm, ohm=SOURCE_OHM):
    """Open-circuit peak voltage of a sine source behind ohm that has level_dbm available."""
    return 2 * math.sqrt(2 * ohm * 1e-3 * 10 ** (level_dbm / 10))


def data_name(level_dbm, node=None):
    """File the testbench writes the window of one level to, in the folder ngspice runs in, that of the output
    or of a named node."""
    text = f"{abs(level_dbm):g}".replace(".", "p")
    return f"iip3_{'m' if level_dbm < 0 else ''}{text}dbm{f'_{node}' if node else ''}.txt"


def control(levels=LEVELS, sources=("vtone1", "vtone2"), output="v(rfout)", settle=SETTLE, step=STEP,
            window=WINDOW, tones=TONES, nodes=None):
    """ngspice control lines that run one transient for each level and write its window of output to
    data_name(level) in the folder ngspice runs in, and that of each vector of nodes (name to vector) to
    data_name(level, name).

    The sources must be top-level sine voltage sources in series with the 50 ohm source resistance.
    Their whole sine is replaced, so the amplitude the deck gives them does not matter."""
    nodes = nodes or {}
    if len(sources) != len(tones):
        raise ValueError(f"{len(tones)} tones need as many sources, not {len(sources)}")
    samples = window / step
    if abs(samples - round(samples)) > LENGTH * samples:
        raise ValueError(f"window {window:g} s is no whole number of {step:g} s steps")
    # a header line from wr_vecnames would not parse as a sample
    lines = ["unset wr_vecnames"]
    for level in levels:
        for source, tone in zip(sources, tones):
            lines.append(f"alter @{source}[sin] = [ 0 {amplitude(level):.9g} {tone:.9g} 0 0 0 ]")
        # linearize interpolates between the points ngspice computed, so the internal step is held to the grid step
        lines += [
            f"tran {step:.9g} {settle + window:.12g} {settle:.12g} {step:.9g}",
            f"linearize {' '.join(dict.fromkeys([output, *nodes.values()]))}",
            f"wrdata {data_name(level)} {output}",
        ]
        lines += [f"wrdata {data_name(level, node)} {vector}" for node, vector in nodes.items()]
    return lines


# WINDOW
def read_wrdata(path):
    """Sample times and values of a wrdata file of one real vector."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) != 2:
            raise MeasureError(f"{path.name} line {number}: expected time and value, got {line.strip()!r}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path.name} line {number}: unparsed {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path.name} line {number}: value is not finite")
        rows.append(row)
    if len(rows) < 3:
        raise MeasureError(f"{path.name} holds {len(rows)} samples")
    samples = np.array(rows)
    return samples[:, 0], samples[:, 1]


def spectrum(times, values, frequencies, window=WINDOW):
    """Peak amplitude at each frequency from the exact DFT bins of the window.

    linearize writes both ends of the window, so the last sample repeats the first one a window later
    and is left out."""
    step = (times[-1] - times[0]) / (len(times) - 1)
    if step <= 0:
        raise MeasureError("sample times do not increase")
    spread = np.max(np.abs(np.diff(times) - step))
    if spread > UNIFORM * step:
        raise MeasureError(f"samples are not uniformly spaced: spacing is off by up to {spread / step:.3g} steps")
    count = len(times) - 1
    if abs(count * step - window) > LENGTH * window:
        raise MeasureError(f"{count} samples of {step:.6g} s span {count * step:.9g} s, not the {window:.9g} s window")

    found = {}
    ramp = np.arange(count)
    for frequency in frequencies:
        periods = frequency * window
        index = round(periods)
        if abs(periods - index) > ON_BIN:
            raise MeasureError(f"{frequency:.6g} Hz makes {periods:.9g} periods in the window, not a whole number")
        if not 0 < index < count / 2:
            raise MeasureError(f"{frequency:.6g} Hz is not between DC and the Nyquist frequency of the window")
        component = np.dot(values[:count], np.exp(-2j * np.pi * index * ramp / count))
        found[frequency] = 2 * abs(component) / count
    return found


def products(times, values, window=WINDOW, tones=TONES):
    """Power in dB of the lower and upper fundamentals and their IM3 products, as
    ((lower, lower IM3), (upper, upper IM3))."""
    low, high = tones
    pairs = ((low, 2 * low - high), (high, 2 * high - low))
    found = spectrum(times, values, [frequency for pair in pairs for frequency in pair], window)
    powers = []
    for fundamental, product in pairs:
        for frequency in (fundamental, product):
            if found[frequency] <= 0:
                raise MeasureError(f"no power at {frequency:.6g} Hz")
        powers.append((20 * math.log10(found[fundamental]), 20 * math.log10(found[product])))
    return tuple(powers)


def floor_frequencies(window=WINDOW, tones=TONES):
    """Bins near the tones that no odd-order product of the two tones falls on, as frequencies."""
    low, high = sorted(round(tone * window) for tone in tones)
    spacing = high - low
    bins = [index for index in range(max(low - FLOOR_SPAN * spacing, 1), high + FLOOR_SPAN * spacing + 1)
            if (index - low) % spacing]
    if not bins:
        raise MeasureError("the tones lie on adjacent bins, which leaves no bin for the floor")
    return [index / window for index in bins]


def floor(times, values, window=WINDOW, tones=TONES):
    """Largest power in dB of the floor bins."""
    found = spectrum(times, values, floor_frequencies(window, tones), window)
    largest = max(found.values())
    if largest <= 0:
        # a simulated record always carries some power off the tones
        raise MeasureError("the floor bins hold no power")
    return 20 * math.log10(largest)


# FIGURES
def intercept(level_dbm, fundamental_db, product_db):
    """Input-referred third-order intercept in dBm from one level."""
    return level_dbm + (fundamental_db - product_db) / 2


def slope(levels, product_dbs):
    """IM3 slope in dB/dB from the first level to the last."""
    return (product_dbs[-1] - product_dbs[0]) / (levels[-1] - levels[0])


def assess(folder, levels=LEVELS, window=WINDOW, tones=TONES, node=None):
    """Figures of the wrdata files in folder, of the output or of a named node, and the reasons, in the order
    of the tests, that leave them no intercept. A file that cannot be read raises MeasureError. The intercept
    is taken at the lowest level and the slope from the lowest level to the highest."""
    levels = sorted(levels)
    if len(levels) < 2 or levels[0] == levels[-1]:
        raise MeasureError("the IM3 slope needs two distinct levels")
    folder = Path(folder)
    results, floors = [], []
    for level in levels:
        record = read_wrdata(folder / data_name(level, node))
        results.append(products(*record, window, tones))
        floors.append(floor(*record, window, tones))

    # floor against the weaker IM3 bin at each level
    margins, reasons = [], []
    for level, result, level_floor in zip(levels, results, floors):
        weaker = min(product for _, product in result)
        margins.append(weaker - level_floor)
        if weaker - level_floor < MARGIN:
            reasons.append(f"at {level:g} dBm the FFT floor ({level_floor:.1f} dB) lies {weaker - level_floor:.1f} dB "
                           f"under an IM3 bin, not the {MARGIN:g} dB needed")

    figures = {"floor_margin_db": min(margins)}
    for side, index in (("low", 0), ("high", 1)):
        fundamental, product = results[0][index]
        figures[f"iip3_{side}_dbm"] = intercept(levels[0], fundamental, product)
        figures[f"slope_{side}_db_db"] = slope(levels, [result[index][1] for result in results])
    slopes = (figures["slope_low_db_db"], figures["slope_high_db_db"])
    worst = max(slopes, key=lambda value: abs(value - SLOPE))
    if abs(worst - SLOPE) > SLOPE_TOLERANCE:
        reasons.append(f"IM3 slope {slopes[0]:.3f} (low) and {slopes[1]:.3f} (high) dB/dB, "
                       f"not {SLOPE:g} +/- {SLOPE_TOLERANCE:g}")
    figures["slope_db_db"] = worst
    return figures, reasons


def lower_intercept(figures):
    """The lower of the two tones' intercepts."""
    return min(figures["iip3_low_dbm"], figures["iip3_high_dbm"])


def measure(folder, levels=LEVELS, window=WINDOW, tones=TONES, node=None):
    """Figures of the wrdata files in folder, which must pass every test of assess() to give an intercept."""
    figures, reasons = assess(folder, levels, window, tones, node)
    if reasons:
        raise MeasureError(f"{reasons[0]}, so no intercept is given")
    figures["iip3_dbm"] = lower_intercept(figures)
    return figures


# POST SCRIPT
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m furb.measure.iip3",
                                     description="Two-tone IIP3 and IM3 slope of the iip3 testbench.")
    parser.add_argument("--dir", help="run folder (default: SIGNOFF_DIR)")
    parser.add_argument("--nodes", nargs="*", default=list(NODES), metavar="NAME",
                        help=f"nodes whose files the testbench wrote as well (default: {' '.join(NODES)})")
    arguments = parser.parse_args(argv)
    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("iip3: no run folder, give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    # signoff quotes the last line of a post that fails, so the nodes come first and the refusals last. A node that
    # fails a test gets one line in place of its figure and leaves the exit status alone, but a node file that
    # cannot be read fails the run.
    errors = []
    for node in arguments.nodes:
        try:
            figures, reasons = assess(folder, node=node)
        except MeasureError as error:
            errors.append(f"iip3: node {node}: {error}")
            continue
        if reasons:
            print(f"node {node}: no intercept, {'; '.join(reasons)}")
        else:
            print(f"iip3_{node}_dbm = {lower_intercept(figures):.6g}")
    sys.stdout.flush()

    # the block's own figures
    try:
        figures = measure(folder)
    except MeasureError as error:
        errors.insert(0, f"iip3: {error}")
    else:
        for name in ("iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "slope_db_db", "slope_low_db_db",
                     "slope_high_db_db", "floor_margin_db"):
            print(f"{name} = {figures[name]:.6g}")
        sys.stdout.flush()
    for line in errors:
        print(line, file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
