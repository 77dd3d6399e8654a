import math

import numpy as np
import pytest

from furb.measure import ngspice
from furb.measure.noise import T0
from furb.studies import noise_shares
from furb.studies.noise_shares import StudyError
from tests.cases.noise_divider import drop_vector, run_divider

BOLTZMANN = 1.380649e-23
WANTED = (1e9, 2e9, 3e9)


def _shares(raw, wanted=WANTED):
    frequency, total, each = noise_shares.contributions(*noise_shares.read_raw(raw))
    picks = noise_shares.pick(frequency, wanted)
    return noise_shares.shares(total, each, picks, noise_shares.instance_of)


# THE DIVIDER BY HAND
# Each resistor's noise reaches the tap through the other's share of the divider, so the upper one's share is
# lower / (upper + lower) of the total.
@pytest.mark.parametrize("upper, lower", [(1e3, 3e3), (3e3, 1e3)])
def test_divider_shares_in_both_orders(tmp_path, upper, lower):
    percent, _ = _shares(run_divider(tmp_path, upper, lower))
    assert set(percent) == {"rupper", "rlower"}
    assert percent["rupper"] == pytest.approx([100 * lower / (upper + lower)] * 3, abs=1e-3)
    assert percent["rlower"] == pytest.approx([100 * upper / (upper + lower)] * 3, abs=1e-3)
    assert noise_shares.check_sum(percent) == pytest.approx([100] * 3, abs=1e-3)


@pytest.mark.parametrize("upper, lower", [(1e3, 3e3), (3e3, 1e3)])
def test_noise_figure_with_the_upper_resistor_as_source(tmp_path, upper, lower):
    _, noise = _shares(run_divider(tmp_path, upper, lower))
    assert noise_shares.noise_figure(noise, "rupper") == pytest.approx([10 * math.log10(1 + upper / lower)] * 3,
                                                                     abs=1e-4)


def test_total_density_by_hand(tmp_path):
    frequency, total, _ = noise_shares.contributions(*noise_shares.read_raw(run_divider(tmp_path, 1e3, 3e3)))
    # 4 k T of the two resistors in parallel at 27 degC
    assert total == pytest.approx(4 * BOLTZMANN * 300.15 * 750, rel=1e-4)
    assert frequency == pytest.approx(WANTED)


def test_source_line_is_noisy_at_t0(tmp_path):
    """The shares deck's source resistor, in a deck at 125 degC into a noiseless 50 ohm, gives 4 k T0 R."""
    line = next(line for line in noise_shares.shares_deck("none.spice", 125) if line.startswith("Rsource "))
    lines = ["source at T0", ".temp 125", "Vsource source 0 dc 0 ac 1", line, "Rload rfin 0 50 noisy=0",
             ".control", "set num_threads=1", "noise v(rfin) vsource lin 2 1e9 2e9", "setplot noise1",
             "let density = onoise_spectrum[0]^2", 'echo "density = $&density"', ".endc", ".end"]
    density = ngspice.require(ngspice.figures(ngspice.run(lines, {})), "density")
    assert density == pytest.approx(4 * BOLTZMANN * T0 * 50 / 4, rel=1e-4)


# MISSING AND GARBLED OUTPUT
def test_missing_total_fails(tmp_path):
    raw = run_divider(tmp_path, 1e3, 3e3)
    raw.write_text(drop_vector(raw.read_text(), "onoise_spectrum"))
    with pytest.raises(StudyError, match="no vector onoise_spectrum"):
        _shares(raw)


def test_missing_element_fails_the_sum(tmp_path):
    raw = run_divider(tmp_path, 1e3, 3e3)
    raw.write_text(drop_vector(raw.read_text(), "onoise_rlower"))
    percent, _ = _shares(raw)
    with pytest.raises(StudyError, match="sum to"):
        noise_shares.check_sum(percent)


def test_missing_file_fails(tmp_path):
    with pytest.raises(StudyError, match="cannot read"):
        noise_shares.read_raw(tmp_path / "noise1.raw")


@pytest.mark.parametrize("garble", ["value", "truncated", "count", "variable", "no values"])
def test_garbled_raw_fails(tmp_path, garble):
    raw = run_divider(tmp_path, 1e3, 3e3)
    text = raw.read_text()
    if garble == "value":
        cut = text.rindex("e-")
        text = text[:cut] + "x" + text[cut:]
    elif garble == "truncated":
        text = text[:len(text) - 40]
    elif garble == "count":
        text = text.replace("No. Points: 3", "No. Points: 4")
    elif garble == "variable":
        text = text.replace("\tonoise_rlower\t", " onoise_rlower ")
    else:
        text = text.partition("Values:")[0]
    raw.write_text(text)
    with pytest.raises(StudyError):
        _shares(raw)


def test_frequency_off_the_sweep_fails(tmp_path):
    with pytest.raises(StudyError, match="no point of the sweep"):
        _shares(run_divider(tmp_path, 1e3, 3e3), wanted=(1.5e9,))


# LIMITS OF THE CHECKS
@pytest.mark.parametrize("summed, passes", [(100.49, True), (99.51, True), (100.51, False), (99.49, False)])
def test_sum_tolerance(summed, passes):
    percent = {"first": np.array([60.0, 60.0]), "second": np.array([40.0, summed - 60.0])}
    if passes:
        noise_shares.check_sum(percent)
    else:
        with pytest.raises(StudyError):
            noise_shares.check_sum(percent)


@pytest.mark.parametrize("apart, passes", [(0.099, True), (-0.099, True), (0.101, False), (-0.101, False)])
def test_noise_figure_tolerance(apart, passes):
    bench = np.array([13.0, 9.0, 11.0])
    shares = bench + np.array([0.0, apart, 0.0])
    if passes:
        noise_shares.check_noise_figure(shares, bench)
    else:
        with pytest.raises(StudyError):
            noise_shares.check_noise_figure(shares, bench)


def test_source_without_noise_fails():
    with pytest.raises(StudyError, match="no output noise"):
        noise_shares.noise_figure({"source": np.array([0.0]), "M1": np.array([1e-18])})


# GROUPS OF THE BLOCK
@pytest.mark.parametrize("element, group", [
    ("n.xdut.xm1.xm1.nsg13_lv_nmos", "M1"), ("r.xdut.xls.xl1.rdc", "LS"), ("n.xdut.xr1.xr0.nr1", "R1"),
    ("n.xdut.xmb1.xm1.nsg13_lv_nmos", "bias"), ("n.xdut.xmp.xm2.nsg13_lv_pmos", "bias"), ("rsource", "source"),
    ("n.xdut.xm6.xm1.nsg13_lv_nmos", "M6")])
def test_block_groups(element, group):
    assert noise_shares.block_group(element) == group


def test_element_outside_the_block_fails():
    with pytest.raises(StudyError, match="no instance of the block"):
        noise_shares.block_group("r.xother.r1")
