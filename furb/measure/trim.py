import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from furb.measure.ngspice import MeasureError

# REGISTER TIMING (s)
RESET = (1e-9, 4e-9)          # rst_n low from, to
FIRST_LOAD = 10e-9            # PD = 0 at code 0 is shifted in from here
SETTLE = 300e-9               # after PD = 0, for the reference to start
CODE = 50e-9                  # each further code
CLOCK = 4e-9                  # SCLK period
EDGE = 0.1e-9
STEP = 0.5e-9
CODES = 8
# a code's current is read this long before the next load begins
READ_BEFORE = 5e-9
# the restarted reference must come within this of the operating point's current
START_TOLERANCE = 0.05
# A conducting reference carries at least this share of the code-0 current that sizing.py records for the point.
# Mismatch spreads that current by about 16 % (one sigma at tt) and a reference left off passes nanoamperes at
# most, so a tenth lies far from both.
CONDUCTING = 0.1

WAVEFORM = "trim.txt"
OPERATING_POINT = "trim_op.txt"


def load_starts():
    """When each code's word begins to shift in: code 0 (with PD = 0) first, then codes 1 to 7."""
    return [FIRST_LOAD] + [FIRST_LOAD + SETTLE + CODE * (code - 1) for code in range(1, CODES)]


def stop_time():
    return load_starts()[-1] + CODE


def read_times():
    """When each code's current is read: just before the next word begins, or before the end."""
    starts = load_starts()
    return [start - READ_BEFORE for start in starts[1:]] + [stop_time() - READ_BEFORE]


def latch_time(start):
    """When LATCH rises for a word whose load begins at start: four clocks and a quarter later."""
    return start + 4 * CLOCK + CLOCK / 4


def _bits(word):
    return [(word >> (3 - index)) & 1 for index in range(4)]


def stimulus(words=None, starts=None, vdd=1.2):
    """PWL points of SCLK, SDI, LATCH and RST_N: a reset, then each word {PD, TRIM2..0} shifted in and latched
    from its start time; by default codes 0 to 7 with PD = 0 at load_starts()."""
    words = range(CODES) if words is None else words
    starts = load_starts() if starts is None else starts
    clock, data, latch = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    level = 0
    for word, start in zip(words, starts):
        for index, bit in enumerate(_bits(word)):
            rise = start + index * CLOCK
            # data changes half a period before the clock edge
            change = rise - CLOCK / 2
            data += [(change, level * vdd), (change + EDGE, bit * vdd)]
            level = bit
            clock += [(rise, 0.0), (rise + EDGE, vdd), (rise + CLOCK / 2, vdd), (rise + CLOCK / 2 + EDGE, 0.0)]
        pulse = latch_time(start)
        latch += [(pulse, 0.0), (pulse + EDGE, vdd), (pulse + CLOCK / 2, vdd), (pulse + CLOCK / 2 + EDGE, 0.0)]
    low, high = RESET
    reset = [(0.0, vdd), (low, vdd), (low + EDGE, 0.0), (high, 0.0), (high + EDGE, vdd)]
    return {"sclk": clock, "sdi": data, "latch": latch, "rst_n": reset}


# MEASUREMENT
def _table(path, what):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no {what} at {path}")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"unparsed {what} {path}: {error}") from None


def read_waveform(path):
    """Time and current columns of the trim bench's wrdata file."""
    data = _table(path, "trim waveform")
    if data.shape[0] < 2 or data.shape[1] < 2 or not np.all(np.isfinite(data[:, :2])):
        raise MeasureError(f"trim waveform {path} holds no usable time and current columns")
    return data[:, 0], data[:, 1]


def code_currents(times, current, reads=None):
    """The current at each code's read time; a read past the waveform's end is missing and fails."""
    reads = reads or read_times()
    values = []
    for code, moment in enumerate(reads):
        if moment > times[-1] or moment < times[0]:
            raise MeasureError(f"code {code} is read at {moment * 1e9:.1f} ns, outside the waveform")
        values.append(float(np.interp(moment, times, current)))
    return values


def linearity(currents):
    """lsb, greatest |DNL| in LSB, monotonic (1 or 0) and span in percent of code 4."""
    if len(currents) != CODES:
        raise MeasureError(f"{len(currents)} code currents, not {CODES}")
    if not all(math.isfinite(value) for value in currents):
        raise MeasureError("a code current is no number")
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if lsb <= 0:
        raise MeasureError(f"code 7 does not exceed code 0 ({currents[-1]:.4g} A against {currents[0]:.4g} A)")
    steps = [after - before for before, after in zip(currents, currents[1:])]
    dnl = max(abs(step / lsb - 1) for step in steps)
    monotonic = 1 if all(step > 0 for step in steps) else 0
    return {"lsb": lsb, "dnl_max_lsb": dnl, "monotonic": monotonic,
            "span_pct": (currents[-1] - currents[0]) / currents[4] * 100}


def started(transient, operating_point, least):
    """The reference restarted after PD = 0: the operating point's and the transient's currents at its code are
    both those of a conducting reference, and agree within tolerance."""
    for where, value in (("operating point", operating_point), ("transient after PD = 0", transient)):
        if not value >= least:
            raise MeasureError(f"the {where} carries {value:.4g} A at code 0, under the {least:.4g} A of a conducting "
                               f"reference, so the reference is not conducting")
    error = abs(transient / operating_point - 1)
    if error > START_TOLERANCE:
        raise MeasureError(f"after PD = 0 the current reads {transient:.4g} A, {error * 100:.1f} % from the operating "
                           f"point's {operating_point:.4g} A, so the reference did not start")


def read_operating_point(path):
    data = _table(path, "operating point")
    if data.size < 2 or not np.isfinite(data[0, 1]):
        raise MeasureError(f"operating point {path} holds no current")
    return float(data[0, 1])


def least_current(params, corner, temp):
    """CONDUCTING of the code-0 current sizing.py records at the corner and temperature, in A."""
    if not corner or temp is None:
        raise MeasureError("no corner or temperature (SIGNOFF_CORNER, SIGNOFF_TEMP) to take the conducting floor at")
    try:
        degrees = float(temp)
    except ValueError:
        raise MeasureError(f"temperature {temp!r} is no number") from None
    if degrees != round(degrees):
        raise MeasureError(f"sizing.py records whole degrees, not {degrees:g} degC")
    name = f"{corner}_{round(degrees)}"
    try:
        points = json.loads(Path(params).read_text())["points"]
    except OSError as error:
        raise MeasureError(f"cannot read {params}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError):
        raise MeasureError(f"{params} holds no points") from None
    if not isinstance(points, dict) or name not in points:
        raise MeasureError(f"{params} has no point {name}")
    value = points[name].get("trim_code0_ua") if isinstance(points[name], dict) else None
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{params} gives no code-0 current at {name}")
    return CONDUCTING * value * 1e-6


def measure(folder, least):
    times, current = read_waveform(Path(folder) / WAVEFORM)
    currents = code_currents(times, current)
    # the operating point runs with the register's outputs at rest, PD = 0 and code 0
    started(currents[0], read_operating_point(Path(folder) / OPERATING_POINT), least)
    figures = {f"i_code{code}_ua": value * 1e6 for code, value in enumerate(currents)}
    found = linearity(currents)
    figures.update(lsb_ua=found["lsb"] * 1e6, dnl_max_lsb=found["dnl_max_lsb"], monotonic=found["monotonic"],
                   span_pct=found["span_pct"])
    return figures


def post_inputs(name, description, argv):
    """The run folder and params.json of a post script, or None once the refusal is printed."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--params", help="the block's params.json, with the points its sizing records")
    args = parser.parse_args(argv)
    if not args.dir:
        print(f"{name}: no run folder (SIGNOFF_DIR or --dir)", file=sys.stderr)
        return None
    if not args.params:
        print(f"{name}: no params file (--params)", file=sys.stderr)
        return None
    return args.dir, args.params


def point_floor(params):
    """least_current at the point that signoff names in the environment."""
    return least_current(params, os.environ.get("SIGNOFF_CORNER"), os.environ.get("SIGNOFF_TEMP"))


def main(argv=None):
    inputs = post_inputs("trim", "trim DAC figures from the trim bench's waveform", argv)
    if inputs is None:
        return 2
    folder, params = inputs
    try:
        figures = measure(folder, point_floor(params))
    except MeasureError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
