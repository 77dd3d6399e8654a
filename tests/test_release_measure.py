import math
import re

import numpy as np
import pytest

from furb.measure import release
from furb.measure.ngspice import MeasureError

FINAL = 0.42
LATCH = release.latch()
TIMES = np.concatenate([[0.0], np.linspace(LATCH, release.stop_time(), 2001)])
TAU = 1e-6
# RFOUT 0.4 V under its final value at the latch, so it enters the 5 mV band tau ln(80) later
START = 0.4


def _approach(start=START, tau=TAU, end=0.0):
    """RFOUT from FINAL - start at the latch towards FINAL + end, with time constant tau."""
    rise = np.clip(TIMES - LATCH, 0, None)
    return FINAL + end - (start + end) * np.exp(-rise / tau)


def _write(folder, rfout, steady=FINAL, header=None):
    steady = np.broadcast_to(steady, TIMES.shape)
    text = (header or " ".join(release.COLUMNS)) + "\n"
    text += "".join(f"{time:.10e} {value:.10e} {level:.10e}\n" for time, value, level in zip(TIMES, rfout, steady))
    (folder / release.WAVEFORM).write_text(text)


def _settle(rfout, final=FINAL):
    return release.settle_time(TIMES, rfout, final, LATCH)


# SETTLING
def test_exponential_enters_the_band():
    expected = LATCH + TAU * math.log(START / release.BAND)
    assert _settle(_approach()) == pytest.approx(expected, abs=2e-9)


@pytest.mark.parametrize("end, settled", [(-4.9e-3, True), (4.9e-3, True), (-5.1e-3, False), (5.1e-3, False)])
def test_end_either_side_of_the_band(end, settled):
    # the waveform settles on FINAL + end, while the steady copy gives FINAL
    found = _settle(_approach(tau=0.1e-6, end=end))
    assert (found is not None) is settled


def test_waveform_that_never_settles():
    # a time constant of 10 us leaves RFOUT 150 mV short at the end
    assert _settle(_approach(tau=10e-6)) is None


@pytest.mark.parametrize("first, second", [(0.02, 0.1), (0.1, 0.02)])
def test_the_last_excursion_counts(first, second):
    # two dips out of the band after the first entry, at samples 1000 and 1500, deeper one first or last
    rfout = _approach(tau=0.1e-6)
    rfout[1000] = FINAL - first
    rfout[1500] = FINAL - second
    step = TIMES[2] - TIMES[1]
    found = _settle(rfout)
    # back in through the lower edge, (depth - band) / depth of the way to the next sample
    assert found == pytest.approx(TIMES[1500] + (1 - release.BAND / second) * step, rel=1e-9)


def test_overshoot_counts_as_outside():
    # back from 20 mV over to FINAL, through the upper edge three quarters of the way
    rfout = _approach(tau=0.1e-6)
    rfout[1000] = FINAL + 0.02
    step = TIMES[2] - TIMES[1]
    assert _settle(rfout) == pytest.approx(TIMES[1000] + 0.75 * step, rel=1e-6)


def test_samples_before_the_latch_are_left_out():
    rfout = np.full_like(TIMES, FINAL)
    rfout[0] = 0.0
    assert _settle(rfout) == pytest.approx(LATCH)


# STEADY COPY AND POWER-DOWN
@pytest.mark.parametrize("moved, fails", [(0.49e-3, False), (0.51e-3, True), (-0.49e-3, False), (-0.51e-3, True)])
def test_steady_copy_that_moves(moved, fails):
    steady = np.full_like(TIMES, FINAL)
    steady[-1] += moved
    if fails:
        with pytest.raises(MeasureError, match="gives no final value"):
            release.steady_level(steady)
    else:
        assert release.steady_level(steady) == pytest.approx(FINAL + moved)


@pytest.mark.parametrize("start, fails", [(5.1e-3, False), (4.9e-3, True), (-5.1e-3, False), (-4.9e-3, True)])
def test_block_not_powered_down_fails(tmp_path, start, fails):
    _write(tmp_path, _approach(start=start, tau=0.1e-6))
    if fails:
        with pytest.raises(MeasureError, match="was not powered down"):
            release.measure(tmp_path)
    else:
        assert release.measure(tmp_path)[1] is not None


# FILES
def test_measure_from_a_file(tmp_path):
    _write(tmp_path, _approach())
    figures, settled = release.measure(tmp_path)
    assert figures["rfout_final_v"] == pytest.approx(FINAL)
    assert figures["rfout_end_mv"] == pytest.approx(-START * math.exp(-release.RUN / TAU) * 1e3, abs=1e-6)
    assert settled == pytest.approx(TAU * math.log(START / release.BAND), abs=2e-9)


def test_waveform_that_ends_before_the_latch_fails(tmp_path):
    (tmp_path / release.WAVEFORM).write_text(" ".join(release.COLUMNS) + "\n0 0 0.42\n1e-9 0 0.42\n2e-9 0 0.42\n")
    with pytest.raises(MeasureError, match="does not hold the latch"):
        release.measure(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no release waveform"):
        release.measure(tmp_path)


@pytest.mark.parametrize("header", ["time rfout_steady rfout", "time rfout", "time v(rfout) v(rfout_steady)"])
def test_other_columns_fail(tmp_path, header):
    _write(tmp_path, _approach(), header=header)
    with pytest.raises(MeasureError, match="does not begin with the columns"):
        release.measure(tmp_path)


@pytest.mark.parametrize("body", ["", "0 1 2\n", "0 1 2\n1 x 2\n", "0 1 2\n1 2\n", "0 1 2\n1 nan 2\n",
                                  "0 1 2\n0 1 2\n"])
def test_garbled_rows_fail(tmp_path, body):
    (tmp_path / release.WAVEFORM).write_text(" ".join(release.COLUMNS) + "\n" + body)
    with pytest.raises(MeasureError):
        release.measure(tmp_path)


# POST SCRIPT
@pytest.fixture
def no_signoff_dir(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)


def _figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def test_post_script_on_a_good_folder(tmp_path, no_signoff_dir, capsys):
    _write(tmp_path, _approach())
    assert release.main(["--dir", str(tmp_path)]) == 0
    figures = _figures(capsys.readouterr().out)
    assert figures["settle_us"] == pytest.approx(math.log(START / release.BAND), abs=2e-3)
    assert figures["rfout_final_v"] == pytest.approx(FINAL)


def test_post_script_reads_the_folder_signoff_names(tmp_path, monkeypatch, capsys):
    _write(tmp_path, _approach())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert release.main([]) == 0
    assert "settle_us" in _figures(capsys.readouterr().out)


def test_post_script_fails_when_rfout_never_settles(tmp_path, no_signoff_dir, capsys):
    _write(tmp_path, _approach(tau=10e-6))
    assert release.main(["--dir", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert _figures(out)["rfout_end_mv"] == pytest.approx(-START * math.exp(-1) * 1e3, rel=1e-3)
    assert "settle_us" not in out and "no settling time" in err


def test_post_script_fails_on_a_missing_folder(tmp_path, no_signoff_dir):
    assert release.main(["--dir", str(tmp_path / "none")]) == 1


def test_post_script_without_a_folder(no_signoff_dir):
    assert release.main([]) == 2
