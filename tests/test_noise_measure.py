import math

import numpy as np
import pytest

from furb.measure import ngspice
from furb.measure.noise import noise_figure, output_noise, source
from furb.measure.skrf_check import noise_figure_db, worst_difference

BOLTZMANN = 1.380649e-23


def _amplifier(temp, series=None, output="rfout"):
    """A noiseless voltage amplifier of gain 10 behind the 50 ohm source, with a noisy series resistor if asked."""
    lines = [f"nf hand case at {temp} degC", f".temp {temp}"] + source("rfin")
    if series:
        lines.append(f"Rseries rfin x {series}")
    lines += [f"Eamp rfout 0 {'x' if series else 'rfin'} 0 10", "Rload rfout 0 1k", ".control", "set num_threads=1"]
    lines += noise_figure(output, "nf", 3.9e9, 10.6e9) + ['echo "nf = $&nf"']
    lines += output_noise(output, "out", 3.9e9, 15e9) + ['echo "out = $&out"', ".endc", ".end"]
    found = ngspice.figures(ngspice.run(lines, {}))
    return ngspice.require(found, "nf"), ngspice.require(found, "out")


@pytest.mark.parametrize("temp", [-40, 27, 125])
def test_noiseless_amplifier_reads_0_db(temp):
    nf, _ = _amplifier(temp)
    assert abs(nf) < 0.01, f"noise figure of a noiseless amplifier reads {nf} dB, not 0 dB"


def test_series_resistor_at_125_degc():
    nf, _ = _amplifier(125, series=50)
    # F = 1 + 398.15 K / 290 K for a resistor equal to the source's, at 125 degC
    assert nf == pytest.approx(10 * math.log10(1 + 398.15 / 290), abs=0.01), \
        f"noise figure of a series 50 ohm at 125 degC reads {nf} dB, not 3.75 dB"


def test_output_noise_of_a_series_resistor():
    _, out = _amplifier(27, series=50)
    # gain 10 on sqrt(4 k T R B) over 3.9 to 15 GHz
    hand = 10 * math.sqrt(4 * BOLTZMANN * 300.15 * 50 * 11.1e9) * 1e6
    assert out == pytest.approx(hand, rel=0.01)


def test_wrong_output_node_fails():
    with pytest.raises(ngspice.MeasureError):
        _amplifier(27, output="nowhere")


def test_noise_figure_of_the_source_noise():
    # inoise equal to the source's own noise at 290 K doubles the noise power
    assert noise_figure_db(np.array([math.sqrt(4 * BOLTZMANN * 290 * 50)]))[0] == pytest.approx(3.0103, abs=1e-4)


@pytest.mark.parametrize("first, second", [([1.0, 1.2, 1.0], [1.0, 1.0, 1.0]), ([1.0, 1.0, 1.0], [1.0, 1.2, 1.0])])
def test_worst_difference_in_both_orders(first, second):
    frequency = np.array([3.9e9, 6e9, 10.6e9])
    assert worst_difference(frequency, first, second) == (pytest.approx(0.2), 6e9)


def test_worst_difference_keeps_the_edges_and_drops_outside():
    frequency = np.array([3.8e9, 3.9e9, 10.6e9, 10.7e9])
    first, second = [9.0, 0.1, 0.3, 9.0], [0.0, 0.0, 0.0, 0.0]
    assert worst_difference(frequency, first, second) == (pytest.approx(0.3), 10.6e9)


def test_worst_difference_refuses_what_is_no_number():
    with pytest.raises(ngspice.MeasureError):
        worst_difference(np.array([6e9]), [float("nan")], [1.0])
    with pytest.raises(ngspice.MeasureError):
        worst_difference(np.array([1e9]), [1.0], [1.0])
