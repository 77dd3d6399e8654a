import numpy as np
import pytest

from furb.measure import trim
from furb.measure.ngspice import MeasureError

LINEAR = [28e-6 + 2.8e-6 * code for code in range(8)]


def test_linear_codes():
    found = trim.linearity(LINEAR)
    assert found["lsb"] == pytest.approx(2.8e-6)
    assert found["dnl_max_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["monotonic"] == 1
    # (I7 - I0) / I4 = 19.6 / 39.2
    assert found["span_pct"] == pytest.approx(50.0)


def test_flat_step_is_minus_one_lsb_and_not_monotonic():
    currents = list(LINEAR)
    currents[4] = currents[3]
    found = trim.linearity(currents)
    assert found["monotonic"] == 0 and found["dnl_max_lsb"] >= 1


def test_reversed_step():
    currents = list(LINEAR)
    currents[3], currents[4] = currents[4], currents[3]
    assert trim.linearity(currents)["monotonic"] == 0


@pytest.mark.parametrize("error, past", [(0.49, False), (0.51, True)])
def test_step_either_side_of_half_an_lsb(error, past):
    # one step larger and the next smaller by the same amount, so the end points stay
    currents = list(LINEAR)
    currents[4] += error * 2.8e-6
    assert (trim.linearity(currents)["dnl_max_lsb"] > 0.5) is past


@pytest.mark.parametrize("where", [1, 6])
def test_worst_dnl_wherever_it_lies(where):
    currents = list(LINEAR)
    currents[where] += 0.3 * 2.8e-6
    assert trim.linearity(currents)["dnl_max_lsb"] == pytest.approx(0.3)


def test_missing_code_fails():
    with pytest.raises(MeasureError, match="7 code currents"):
        trim.linearity(LINEAR[:7])


def test_falling_dac_fails():
    with pytest.raises(MeasureError, match="does not exceed"):
        trim.linearity(LINEAR[::-1])


@pytest.mark.parametrize("transient, fails", [(1.049e-5, False), (0.951e-5, False), (1.051e-5, True),
                                              (0.949e-5, True)])
def test_start_check_edges(transient, fails):
    if fails:
        with pytest.raises(MeasureError, match="did not start"):
            trim.started(transient, 1e-5)
    else:
        trim.started(transient, 1e-5)


def test_operating_point_that_does_not_conduct_fails():
    with pytest.raises(MeasureError, match="not conducting"):
        trim.started(0.0, 0.0)


def _write(folder, currents, op=None):
    times = np.arange(0, trim.stop_time() + trim.STEP / 2, trim.STEP)
    values = np.interp(times, trim.read_times(), currents)
    np.savetxt(folder / trim.WAVEFORM, np.column_stack([times, values]))
    (folder / trim.OPERATING_POINT).write_text(f" 0.0  {op if op is not None else currents[0]:.8e}\n")


def test_measure_from_files(tmp_path):
    _write(tmp_path, LINEAR)
    figures = trim.measure(tmp_path)
    assert figures["i_code4_ua"] == pytest.approx(39.2) and figures["monotonic"] == 1


def test_reference_that_did_not_restart_fails(tmp_path):
    _write(tmp_path, [0.0] * 8, op=28e-6)
    with pytest.raises(MeasureError):
        trim.measure(tmp_path)


@pytest.mark.parametrize("text", ["1.0 2.0\n3.0 x\n", "", "1.0\n"])
def test_garbled_waveform_fails(tmp_path, text):
    _write(tmp_path, LINEAR)
    (tmp_path / trim.WAVEFORM).write_text(text)
    with pytest.raises(MeasureError):
        trim.measure(tmp_path)


def test_short_waveform_fails(tmp_path):
    _write(tmp_path, LINEAR)
    data = np.loadtxt(tmp_path / trim.WAVEFORM)
    np.savetxt(tmp_path / trim.WAVEFORM, data[: len(data) // 2])
    with pytest.raises(MeasureError, match="outside the waveform"):
        trim.measure(tmp_path)


def test_post_script_fails_without_folder(tmp_path):
    assert trim.main(["--dir", str(tmp_path / "none")]) == 1
