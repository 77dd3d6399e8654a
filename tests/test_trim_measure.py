import json
import tomllib
from pathlib import Path

import numpy as np
import pytest

from furb.measure import trim
from furb.measure.ngspice import MeasureError

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "blocks" / "uwb_lna" / "params.json"
LINEAR = [28e-6 + 2.8e-6 * code for code in range(8)]
# the reference left in its leakage state, every leg at 1 pA
LEAKAGE = [1e-12 * (10 + code) for code in range(8)]
LEAST = 2.8e-6

# REGISTER TIMING, written out so that the module's own constants are checked against it
LOADS_NS = [10, 310, 360, 410, 460, 510, 560, 610]
READS_NS = [305, 355, 405, 455, 505, 555, 605, 655]
STOP_NS = 660
# each word is latched four clocks and a quarter after its load begins
LATCH_NS = 17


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
            trim.started(transient, 1e-5, LEAST)
    else:
        trim.started(transient, 1e-5, LEAST)


def test_operating_point_that_does_not_conduct_fails():
    with pytest.raises(MeasureError, match="not conducting"):
        trim.started(0.0, 0.0, LEAST)


# one current just under the floor, the other just over it and within the start tolerance of it
@pytest.mark.parametrize("transient, operating_point", [(0.999 * LEAST, 1.02 * LEAST), (1.02 * LEAST, 0.999 * LEAST)])
def test_either_current_under_the_floor_fails(transient, operating_point):
    with pytest.raises(MeasureError, match="not conducting"):
        trim.started(transient, operating_point, LEAST)


def test_both_currents_just_over_the_floor_pass():
    trim.started(1.001 * LEAST, 1.02 * LEAST, LEAST)


def test_leakage_state_fails_the_restart_check():
    with pytest.raises(MeasureError, match="operating point carries 1e-11 A"):
        trim.started(LEAKAGE[0], LEAKAGE[0], LEAST)


# REGISTER TIMING
def test_register_timing():
    assert [round(time * 1e9, 6) for time in trim.load_starts()] == LOADS_NS
    assert [round(time * 1e9, 6) for time in trim.read_times()] == READS_NS
    assert round(trim.stop_time() * 1e9, 6) == STOP_NS


def _write(folder, currents, op=None):
    """The trim bench's two files: each code's current from its latch on, on the register timing above."""
    times = np.arange(0, STOP_NS + 0.25, 0.5) * 1e-9
    values = np.zeros_like(times)
    for load, current in zip(LOADS_NS, currents):
        values[times >= (load + LATCH_NS) * 1e-9] = current
    np.savetxt(folder / trim.WAVEFORM, np.column_stack([times, values]))
    (folder / trim.OPERATING_POINT).write_text(f" 0.0  {op if op is not None else currents[0]:.8e}\n")


def test_measure_from_files(tmp_path):
    _write(tmp_path, LINEAR)
    figures = trim.measure(tmp_path, LEAST)
    assert figures["i_code4_ua"] == pytest.approx(39.2) and figures["monotonic"] == 1
    assert figures["i_code0_ua"] == pytest.approx(28.0)


def test_reference_that_did_not_restart_fails(tmp_path):
    _write(tmp_path, [0.0] * 8, op=28e-6)
    with pytest.raises(MeasureError):
        trim.measure(tmp_path, LEAST)


def test_leakage_at_the_operating_point_and_the_transient_fails(tmp_path):
    # span 50 %, monotonic and no DNL: only the floor stops it
    assert trim.linearity(LEAKAGE)["span_pct"] == pytest.approx(50.0)
    _write(tmp_path, LEAKAGE)
    with pytest.raises(MeasureError, match="not conducting"):
        trim.measure(tmp_path, LEAST)


@pytest.mark.parametrize("text", ["1.0 2.0\n3.0 x\n", "", "1.0\n"])
def test_garbled_waveform_fails(tmp_path, text):
    _write(tmp_path, LINEAR)
    (tmp_path / trim.WAVEFORM).write_text(text)
    with pytest.raises(MeasureError):
        trim.measure(tmp_path, LEAST)


def test_short_waveform_fails(tmp_path):
    _write(tmp_path, LINEAR)
    data = np.loadtxt(tmp_path / trim.WAVEFORM)
    np.savetxt(tmp_path / trim.WAVEFORM, data[: len(data) // 2])
    with pytest.raises(MeasureError, match="outside the waveform"):
        trim.measure(tmp_path, LEAST)


# FLOOR FROM THE DESIGN
def _points():
    return json.loads(PARAMS.read_text())["points"]


@pytest.mark.parametrize("name", sorted(_points()))
def test_floor_at_each_point(tmp_path, name):
    corner, temp = name.split("_")
    code0 = _points()[name]["trim_code0_ua"] * 1e-6
    least = trim.least_current(PARAMS, corner, temp)
    assert least == pytest.approx(trim.CONDUCTING * code0)
    _write(tmp_path, [code0 * (10 + code) / 10 for code in range(8)])
    assert trim.measure(tmp_path, least)["i_code0_ua"] == pytest.approx(code0 * 1e6)
    _write(tmp_path, LEAKAGE)
    with pytest.raises(MeasureError, match="not conducting"):
        trim.measure(tmp_path, least)


@pytest.mark.parametrize("temp", ["27", "27.0"])
def test_temperature_as_signoff_prints_it(temp):
    assert trim.least_current(PARAMS, "tt", temp) == pytest.approx(0.1 * _points()["tt_27"]["trim_code0_ua"] * 1e-6)


@pytest.mark.parametrize("corner, temp, message", [("tt", "50", "no point tt_50"), ("nokit", "27", "no point"),
                                                    ("tt", "27.5", "whole degrees"), ("tt", "warm", "no number"),
                                                    (None, "27", "SIGNOFF_CORNER"), ("tt", None, "SIGNOFF_TEMP")])
def test_point_not_in_the_design_fails(corner, temp, message):
    with pytest.raises(MeasureError, match=message):
        trim.least_current(PARAMS, corner, temp)


@pytest.mark.parametrize("text, message", [(None, "cannot read"), ("{", "no points"), ('{"sizes": {}}', "no points"),
                                           ('{"points": {"tt_27": {}}}', "no code-0 current"),
                                           ('{"points": {"tt_27": {"trim_code0_ua": 0}}}', "no code-0 current"),
                                           ('{"points": {"tt_27": {"trim_code0_ua": "28"}}}', "no code-0 current")])
def test_missing_or_garbled_params_fail(tmp_path, text, message):
    params = tmp_path / "params.json"
    if text is not None:
        params.write_text(text)
    with pytest.raises(MeasureError, match=message):
        trim.least_current(params, "tt", "27")


# POST SCRIPT
@pytest.fixture
def signoff_point(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)


def test_post_script_on_a_good_folder(tmp_path, signoff_point, capsys):
    _write(tmp_path, LINEAR)
    assert trim.main(["--dir", str(tmp_path), "--params", str(PARAMS)]) == 0
    assert "i_code4_ua = 39.2" in capsys.readouterr().out


def test_post_script_reads_the_params_the_configuration_names(tmp_path, signoff_point, monkeypatch):
    # signoff starts the post script in the project's root, with the command line of signoff/uwb_lna.toml
    _write(tmp_path, LINEAR)
    monkeypatch.chdir(ROOT)
    command = tomllib.loads((ROOT / "signoff" / "uwb_lna.toml").read_text())
    post = next(bench["post"] for bench in command["bench"] if bench["name"] == "trim").split()
    assert post[:3] == ["python3", "-m", "furb.measure.trim"]
    assert trim.main(post[3:] + ["--dir", str(tmp_path)]) == 0


def test_post_script_without_params(tmp_path, signoff_point):
    _write(tmp_path, LINEAR)
    assert trim.main(["--dir", str(tmp_path)]) == 2


def test_post_script_fails_on_leakage(tmp_path, signoff_point, capsys):
    _write(tmp_path, LEAKAGE)
    assert trim.main(["--dir", str(tmp_path), "--params", str(PARAMS)]) == 1
    assert "not conducting" in capsys.readouterr().err


def test_post_script_fails_without_a_point(tmp_path, signoff_point, monkeypatch):
    _write(tmp_path, LINEAR)
    monkeypatch.delenv("SIGNOFF_CORNER")
    assert trim.main(["--dir", str(tmp_path), "--params", str(PARAMS)]) == 1


def test_post_script_fails_without_folder(tmp_path, signoff_point):
    assert trim.main(["--dir", str(tmp_path / "none"), "--params", str(PARAMS)]) == 1


def test_post_script_without_a_folder_given(signoff_point):
    assert trim.main(["--params", str(PARAMS)]) == 2
