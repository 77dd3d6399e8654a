import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from blocks.uwb_lna import benches
from furb.measure import startup
from furb.measure.ngspice import MeasureError

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "blocks" / "uwb_lna" / "params.json"
STEADY = 36e-6
SUPPLY = 1.2e-3
LEAST = 2.6e-6
TIMES = np.linspace(0, 3e-6, 301)


def _rise(start=0.8e-6, end=1.0):
    """MB1's current: nothing until start, then a straight rise to end times the steady copy's over 0.1 us."""
    return STEADY * end * np.clip((TIMES - start) / 0.1e-6, 0, 1)


def _write(folder, mb1, steady=STEADY, supply_ratio=1.0, header=None, steady_supply=SUPPLY):
    steady = np.broadcast_to(steady, TIMES.shape)
    columns = [TIMES, mb1, steady, SUPPLY * supply_ratio * mb1 / STEADY, np.full_like(TIMES, steady_supply)]
    text = (header or " ".join(startup.COLUMNS)) + "\n"
    text += "".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in zip(*columns))
    (folder / startup.WAVEFORM).write_text(text)


# SETTLING
def test_straight_rise_enters_the_band_at_95_percent():
    # 95 % of the way up a 0.1 us rise from 0.8 us
    assert startup.settle_time(TIMES, _rise(), np.full_like(TIMES, STEADY)) == pytest.approx(0.895e-6)


@pytest.mark.parametrize("end, settled", [(0.951, True), (1.049, True), (0.949, False), (1.051, False)])
def test_end_either_side_of_the_band(end, settled):
    found = startup.settle_time(TIMES, _rise(end=end), np.full_like(TIMES, STEADY))
    assert (found is not None) is settled


@pytest.mark.parametrize("first, second", [(0.2, 0.9), (0.9, 0.2)])
def test_the_last_excursion_counts(first, second):
    # two dips out of the band after the first entry, at 1.5 and 2.0 us, deeper one first or last
    current = _rise()
    current[150] = STEADY * (1 - first)
    current[200] = STEADY * (1 - second)
    found = startup.settle_time(TIMES, current, np.full_like(TIMES, STEADY))
    # the band's edge lies 0.05 / depth of the way down from the sample at 2.0 us to the next
    assert found == pytest.approx(2.0e-6 + (1 - 0.05 / second) * 1e-8)


def test_overshoot_counts_as_outside():
    # back from 1.2 to 1.0 of the steady current, through the band's upper edge three quarters of the way
    current = _rise()
    current[150] = STEADY * 1.2
    assert startup.settle_time(TIMES, current, np.full_like(TIMES, STEADY)) == pytest.approx(1.5075e-6)


def test_inside_from_the_first_sample():
    assert startup.settle_time(TIMES, np.full_like(TIMES, STEADY), np.full_like(TIMES, STEADY)) == 0


# STEADY COPY
@pytest.mark.parametrize("where", [0, -1])
def test_steady_copy_under_the_floor_fails(where):
    steady = np.full_like(TIMES, LEAST * 1.01)
    startup.steady_conducts(steady, LEAST)
    steady[where] = LEAST * 0.99
    with pytest.raises(MeasureError, match="nothing to compare with"):
        startup.steady_conducts(steady, LEAST)


def test_steady_copy_exactly_at_the_floor_conducts():
    startup.steady_conducts(np.full_like(TIMES, LEAST), LEAST)


def test_steady_copy_in_leakage_fails(tmp_path):
    # both copies off: the ratios alone would read 1
    leak = np.full_like(TIMES, 1e-12)
    _write(tmp_path, leak, steady=1e-12)
    with pytest.raises(MeasureError, match="operating point"):
        startup.measure(tmp_path, LEAST)


@pytest.mark.parametrize("steady_supply", [0.0, -1e-6])
def test_steady_copy_drawing_nothing_fails(tmp_path, steady_supply):
    _write(tmp_path, _rise(), steady_supply=steady_supply)
    with pytest.raises(MeasureError, match="draws"):
        startup.measure(tmp_path, LEAST)


# FILES
def test_measure_from_a_file(tmp_path):
    _write(tmp_path, _rise(end=1.02), supply_ratio=0.99)
    figures, settled = startup.measure(tmp_path, LEAST)
    assert figures["mb1_end_ratio"] == pytest.approx(1.02)
    assert figures["supply_end_ratio"] == pytest.approx(0.99 * 1.02)
    assert settled == pytest.approx(0.8e-6 + 0.1e-6 * 0.95 / 1.02)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no start-up waveform"):
        startup.measure(tmp_path, LEAST)


@pytest.mark.parametrize("header", ["time mb1 supply mb1_steady supply_steady", "time mb1 mb1_steady supply",
                                    "0 1 2 3 4"])
def test_other_columns_fail(tmp_path, header):
    _write(tmp_path, _rise(), header=header)
    with pytest.raises(MeasureError, match="does not begin with the columns"):
        startup.measure(tmp_path, LEAST)


@pytest.mark.parametrize("body", ["", "0 1 2 3 4\n", "0 1 2 3 4\n\n\n", "0 1 2 3 4\n1 2 x 4 5\n", "0 1 2 3 4\n1 2 3 4\n",
                                  "0 1 2 3 4\n1 2 nan 4 5\n", "0 1 2 3 4\n1 nan 3 4 5\n2 3 3 4 5\n",
                                  "0 1 2 3 4\n0 2 3 4 5\n"])
def test_garbled_rows_fail(tmp_path, body):
    (tmp_path / startup.WAVEFORM).write_text(" ".join(startup.COLUMNS) + "\n" + body)
    with pytest.raises(MeasureError):
        startup.measure(tmp_path, LEAST)


def test_empty_file_fails(tmp_path):
    (tmp_path / startup.WAVEFORM).write_text("")
    with pytest.raises(MeasureError, match="does not begin with the columns"):
        startup.measure(tmp_path, LEAST)


def test_wrdata_of_the_deck_reads_back(tmp_path):
    """The deck's own wrdata lines, run by ngspice on vectors of the same names, give the columns the post reads."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = benches.startup_deck(1e-6).splitlines()
    writes = deck[deck.index("set wr_singlescale"):deck.index(".endc")]
    assert writes[-1].startswith(f"wrdata {startup.WAVEFORM} ")
    lines = ["wrdata of the start-up bench", "V1 a 0 pwl(0 0 1u 1)", "R1 a 0 1k", ".control", "tran 10n 2u",
             "let mb1 = v(a) * 36e-6", "let mb1_steady = 36e-6 + 0 * v(a)", "let supply = -i(v1)",
             "let supply_steady = 1e-3 + 0 * v(a)"] + writes + [".endc", ".end"]
    (tmp_path / "wrdata.sp").write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", "wrdata.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    wave = startup.read_waveform(tmp_path / startup.WAVEFORM)
    assert wave["time"][-1] == pytest.approx(2e-6)
    assert wave["mb1"][-1] == pytest.approx(36e-6) and wave["supply"][-1] == pytest.approx(1e-3)
    assert startup.settle_time(wave["time"], wave["mb1"], wave["mb1_steady"]) == pytest.approx(0.95e-6, rel=1e-3)


# POST SCRIPT
@pytest.fixture
def signoff_point(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)


def _figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def test_post_script_on_a_good_folder(tmp_path, signoff_point, capsys):
    _write(tmp_path, _rise())
    assert startup.main(["--dir", str(tmp_path), "--params", str(PARAMS)]) == 0
    figures = _figures(capsys.readouterr().out)
    assert figures == pytest.approx({"mb1_end_ratio": 1, "supply_end_ratio": 1, "settle_us": 0.895})


def test_post_script_as_the_configuration_runs_it(tmp_path, signoff_point, monkeypatch):
    _write(tmp_path, _rise())
    monkeypatch.chdir(ROOT)
    config = tomllib.loads((ROOT / "signoff" / "uwb_lna.toml").read_text())
    posts = {bench["name"]: bench.get("post") for bench in config["bench"]}
    for name in ("startup_1us", "startup_100us"):
        post = posts[name].split()
        assert post[:3] == ["python3", "-m", "furb.measure.startup"]
        assert startup.main(post[3:] + ["--dir", str(tmp_path)]) == 0


def test_post_script_fails_when_the_reference_stays_off(tmp_path, signoff_point, capsys):
    _write(tmp_path, np.full_like(TIMES, 1e-12))
    assert startup.main(["--dir", str(tmp_path), "--params", str(PARAMS)]) == 1
    out, err = capsys.readouterr()
    assert _figures(out)["mb1_end_ratio"] == pytest.approx(1e-12 / STEADY)
    assert "settle_us" not in out and "no settling time" in err


def test_post_script_fails_on_a_steady_copy_off(tmp_path, signoff_point, capsys):
    _write(tmp_path, np.full_like(TIMES, 1e-12), steady=1e-12)
    assert startup.main(["--dir", str(tmp_path), "--params", str(PARAMS)]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "nothing to compare with" in err


def test_post_script_fails_without_a_point(tmp_path, signoff_point, monkeypatch):
    _write(tmp_path, _rise())
    monkeypatch.delenv("SIGNOFF_TEMP")
    assert startup.main(["--dir", str(tmp_path), "--params", str(PARAMS)]) == 1


def test_post_script_fails_on_a_missing_folder(tmp_path, signoff_point):
    assert startup.main(["--dir", str(tmp_path / "none"), "--params", str(PARAMS)]) == 1


@pytest.mark.parametrize("argv", [["--params", str(PARAMS)], ["--dir", "."]])
def test_post_script_without_folder_or_params(signoff_point, argv):
    assert startup.main(argv) == 2
