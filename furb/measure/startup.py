import sys
from pathlib import Path

import numpy as np

from furb.measure.ngspice import MeasureError
from furb.measure.trim import point_floor, post_inputs

WAVEFORM = "startup.txt"
COLUMNS = ["time", "mb1", "mb1_steady", "supply", "supply_steady"]
# MB1's current counts as settled once it stays this close to the steady copy's
BAND = 0.05


def read_columns(path, columns, what):
    """A wrdata file written with wr_singlescale and wr_vecnames, one array per name of columns, time first."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no {what} at {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != columns:
        raise MeasureError(f"{what} {path} does not begin with the columns {' '.join(columns)}")
    if len(lines) < 3:
        raise MeasureError(f"{what} {path} holds fewer than two rows")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise MeasureError(f"unparsed {what} {path}: {error}") from None
    if data.shape[1] != len(columns) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{what} {path} holds no usable rows of {len(columns)} numbers")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise MeasureError(f"{what} {path} does not run forward in time")
    return dict(zip(columns, data.T))


def read_waveform(path):
    """The start-up bench's wrdata file, one array per column of COLUMNS."""
    return read_columns(path, COLUMNS, "start-up waveform")


def steady_conducts(steady, least):
    """The steady copy carries a conducting reference's current at the operating point (t = 0) and at the end."""
    for where, value in (("operating point", steady[0]), ("end of the run", steady[-1])):
        if not value >= least:
            raise MeasureError(f"the steady copy's MB1 carries {value:.4g} A at the {where}, under the {least:.4g} A "
                               f"of a conducting reference, so there is nothing to compare with")


def settle_time(times, current, steady):
    """When MB1's current last enters the band around the steady copy's, interpolated between samples; None when
    it ends outside the band."""
    ratio = current / steady
    outside = np.nonzero(np.abs(ratio - 1) > BAND)[0]
    if len(outside) == 0:
        return float(times[0])
    last = outside[-1]
    if last == len(times) - 1:
        return None

    # interpolate the ratio itself to the edge it came in through, since the error's kink at 1 may lie between the
    # two samples
    before, after = ratio[last], ratio[last + 1]
    edge = 1 + BAND if before > 1 else 1 - BAND
    share = (before - edge) / (before - after)
    return float(times[last] + share * (times[last + 1] - times[last]))


def measure(folder, least):
    wave = read_waveform(Path(folder) / WAVEFORM)
    steady_conducts(wave["mb1_steady"], least)
    if not wave["supply_steady"][-1] > 0:
        raise MeasureError(f"the steady copy draws {wave['supply_steady'][-1]:.4g} A from its supply")
    figures = {"mb1_end_ratio": wave["mb1"][-1] / wave["mb1_steady"][-1],
               "supply_end_ratio": wave["supply"][-1] / wave["supply_steady"][-1]}
    settled = settle_time(wave["time"], wave["mb1"], wave["mb1_steady"])
    return figures, settled


def main(argv=None):
    # the floor is the trim bench's for a conducting reference, a tenth of the code-0 current of the point
    inputs = post_inputs("startup", "start-up figures from the start-up bench's waveform", argv)
    if inputs is None:
        return 2
    folder, params = inputs
    try:
        figures, settled = measure(folder, point_floor(params))
    except MeasureError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # the end ratios are printed either way, so a run that never settles still shows how far off it ends
    if settled is None:
        off = abs(figures["mb1_end_ratio"] - 1) * 100
        print(f"startup: MB1's current ends {off:.1f} % from the steady copy's, outside the {BAND * 100:g} % band, "
              f"so it has no settling time", file=sys.stderr)
        return 1
    print(f"settle_us = {settled * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
