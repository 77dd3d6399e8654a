import argparse
import math
import sys
import tempfile
from pathlib import Path

import numpy as np

from furb.measure import ngspice
from furb.measure.noise import BOLTZMANN, SOURCE_OHM, T0, source
from furb.measure.rf import SWEEP

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "views" / "spice" / "uwb_lna.spice"
LIBRARY = ROOT / "models" / "inductors.lib"
BAND = (3.9e9, 10.6e9)
TOLERANCE_DB = 0.3
CORNERS = {"tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ"},
           "ss": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs"},
           "ff": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs"}}


def _lines(title, spice, temp, body, control):
    return [title, f".temp {temp}", f".include {LIBRARY}", f".include {spice}",
            "Vdd vdd 0 1.2", "Vpd pd 0 0", "Vtrim2 trim2 0 1.2", "Vtrim1 trim1 0 0", "Vtrim0 trim0 0 0",
            "XDUT rfin rfout vdd 0 pd trim2 trim1 trim0 uwb_lna", "Cload rfout 0 150f", *body,
            ".control", "set num_threads=1", *control, ".endc", ".end"]


def _sweep_points():
    start, stop, step = SWEEP
    return round((stop - start) / step) + 1


def _table(path, columns):
    """A wrdata file of complex vectors: frequency, then each vector's real and imaginary part."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ngspice.MeasureError(f"unreadable ngspice data {path}: {error}") from None
    if data.shape != (_sweep_points(), 3 * columns):
        raise ngspice.MeasureError(f"{path} holds {data.shape}, not {_sweep_points()} rows of {columns} vectors")
    return data[:, 0], [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(columns)]


def sp_noise(spice, corner="tt", temp=27):
    """S-parameters and the noise parameters of the two-port from ngspice's sp analysis with noise."""
    start, stop, _ = SWEEP
    with tempfile.TemporaryDirectory() as folder:
        table = Path(folder) / "sp.txt"
        body = ["Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50", "Cblock rfout port2 10n",
                "Vport2 port2 0 dc 0 ac 0 portnum 2 z0 50"]
        control = [f"sp lin {_sweep_points()} {start:g} {stop:g} 1",
                   f"wrdata {table} S_1_1 S_1_2 S_2_1 S_2_2 NFmin SOpt Rn NF"]
        ngspice.run(_lines("FURB uwb_lna sp noise", spice, temp, body, control), CORNERS[corner])
        frequency, vectors = _table(table, 8)
    s = np.stack([np.stack(vectors[0:2], axis=-1), np.stack(vectors[2:4], axis=-1)], axis=-2)
    return {"frequency": frequency.real if np.iscomplexobj(frequency) else frequency, "s": s,
            "nfmin_db": vectors[4].real, "sopt": vectors[5], "rn": vectors[6].real, "nf_db": vectors[7].real}


def noise_nf(spice, corner="tt", temp=27):
    """NF at 50 ohm from .noise, the source resistor noiseless so that inoise is the amplifier's alone."""
    start, stop, _ = SWEEP
    with tempfile.TemporaryDirectory() as folder:
        table = Path(folder) / "noise.txt"
        body = source("rfin")
        control = [f"noise v(rfout) vsource lin {_sweep_points()} {start:g} {stop:g}", "setplot noise1",
                   f"wrdata {table} inoise_spectrum"]
        ngspice.run(_lines("FURB uwb_lna noise", spice, temp, body, control), CORNERS[corner])
        try:
            data = np.loadtxt(table, ndmin=2)
        except (OSError, ValueError) as error:
            raise ngspice.MeasureError(f"unreadable ngspice data {table}: {error}") from None
    if data.shape[0] != _sweep_points():
        raise ngspice.MeasureError(f"noise data holds {data.shape[0]} rows, not {_sweep_points()}")
    return data[:, 0], noise_figure_db(data[:, 1])


def noise_figure_db(inoise, source_ohm=SOURCE_OHM):
    """F = 1 + inoise^2 / (4 k T0 Rs), inoise the input-referred noise of the amplifier alone, V/sqrt(Hz)."""
    return 10 * np.log10(1 + np.square(inoise) / (4 * BOLTZMANN * T0 * source_ohm))


def skrf_nf_db(data, source_ohm=SOURCE_OHM):
    """NF at a source of source_ohm from the noise parameters, through a scikit-rf two-port."""
    import skrf
    frequency = skrf.Frequency.from_f(data["frequency"], unit="hz")
    network = skrf.Network(frequency=frequency, s=data["s"], z0=SOURCE_OHM)
    network.set_noise_a(frequency, nfmin_db=data["nfmin_db"], gamma_opt=data["sopt"], rn=data["rn"])
    return 10 * np.log10(np.real(network.nf(source_ohm)))


def worst_difference(frequency, first, second, band=BAND):
    """Largest |first - second| over the band, both edges included, and where it lies."""
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if not inside.any():
        raise ngspice.MeasureError("no frequency of the data lies in the band")
    difference = np.abs(np.asarray(first)[inside] - np.asarray(second)[inside])
    if not np.all(np.isfinite(difference)):
        raise ngspice.MeasureError("the noise figures hold a value that is no number")
    at = int(np.argmax(difference))
    return float(difference[at]), float(frequency[inside][at])


def main():
    parser = argparse.ArgumentParser(description="NF from .noise against scikit-rf on the .sp noise data")
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--temp", type=float, default=27)
    args = parser.parse_args()
    frequency, direct = noise_nf(args.schematic, args.corner, args.temp)
    data = sp_noise(args.schematic, args.corner, args.temp)
    rebuilt = skrf_nf_db(data)
    worst, where = worst_difference(frequency, direct, rebuilt)
    for ghz in (3.9, 6.0, 10.6):
        index = int(round((ghz * 1e9 - SWEEP[0]) / SWEEP[2]))
        print(f"{ghz:5.1f} GHz  .noise {direct[index]:.3f} dB  scikit-rf {rebuilt[index]:.3f} dB")
    print(f"worst difference {worst:.3f} dB at {where / 1e9:.1f} GHz, limit {TOLERANCE_DB} dB")
    return 0 if worst <= TOLERANCE_DB and math.isfinite(worst) else 1


if __name__ == "__main__":
    sys.exit(main())
