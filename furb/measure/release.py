import argparse
import os
import sys
from pathlib import Path

import numpy as np

from furb.measure import trim
from furb.measure.ngspice import MeasureError
from furb.measure.startup import read_columns

# REGISTER TIMING (s)
LOAD = 20e-9                  # PD = 0 at code 4 is shifted in from here, after the benches' reset hold
WORD = 0b0100
RUN = 10e-6                   # from the latch to the end of the run
STEPS = 2000                  # at the largest time step

WAVEFORM = "pd_release.txt"
COLUMNS = ["time", "rfout", "rfout_steady"]
# RFOUT counts as settled once it stays this close to the steady copy's (V)
BAND = 5e-3
# the steady copy may drift by this share of the band over the run
STEADY_SHARE = 0.1


def latch():
    return trim.latch_time(LOAD)


def stop_time():
    return latch() + RUN


def read_waveform(path):
    return read_columns(path, COLUMNS, "release waveform")


def steady_level(steady):
    """The steady copy's RFOUT, which must hold its operating point through the run."""
    moved = float(np.max(np.abs(steady - steady[0])))
    if moved > STEADY_SHARE * BAND:
        raise MeasureError(f"the steady copy's RFOUT moves by {moved * 1e3:.3g} mV over the run, more than "
                           f"{STEADY_SHARE * BAND * 1e3:g} mV, so it gives no final value")
    return float(steady[-1])


def settle_time(times, rfout, final, start):
    """When RFOUT last enters the band around final after start, interpolated between samples; None when it ends
    outside the band."""
    later = times >= start
    times, error = times[later], rfout[later] - final
    outside = np.nonzero(np.abs(error) > BAND)[0]
    if len(outside) == 0:
        return float(times[0])
    last = outside[-1]
    if last == len(times) - 1:
        return None

    # the error is interpolated to the edge it came in through
    before, after = error[last], error[last + 1]
    edge = BAND if before > 0 else -BAND
    share = (before - edge) / (before - after)
    return float(times[last] + share * (times[last + 1] - times[last]))


def measure(folder):
    wave = read_waveform(Path(folder) / WAVEFORM)
    times, rfout = wave["time"], wave["rfout"]
    start = latch()
    if not times[0] <= start < times[-1]:
        raise MeasureError(f"the waveform from {times[0] * 1e9:g} to {times[-1] * 1e9:g} ns does not hold the latch "
                           f"at {start * 1e9:g} ns")
    final = steady_level(wave["rfout_steady"])

    # a block that never powered down would read a settling time of zero
    at_latch = float(np.interp(start, times, rfout))
    if abs(at_latch - final) <= BAND:
        raise MeasureError(f"RFOUT reads {at_latch:.4g} V at the latch, within {BAND * 1e3:g} mV of its final "
                           f"{final:.4g} V, so the block was not powered down")
    figures = {"rfout_final_v": final, "rfout_end_mv": (rfout[-1] - final) * 1e3}
    settled = settle_time(times, rfout, final, start)
    return figures, None if settled is None else settled - start


def main(argv=None):
    parser = argparse.ArgumentParser(description="RFOUT's settling after PD is released, from the pd_release bench")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.dir:
        print("release: no run folder (SIGNOFF_DIR or --dir)", file=sys.stderr)
        return 2
    try:
        figures, settled = measure(args.dir)
    except MeasureError as error:
        print(f"release: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # the end is printed either way, so a run that never settles still shows how far off it ends
    if settled is None:
        print(f"release: RFOUT ends {abs(figures['rfout_end_mv']):.3g} mV from the steady copy's, outside the "
              f"{BAND * 1e3:g} mV band, so it has no settling time", file=sys.stderr)
        return 1
    print(f"settle_us = {settled * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
