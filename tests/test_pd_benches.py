import re
from pathlib import Path

import pytest

from blocks.uwb_lna import benches
from furb.measure import ngspice, release, trim
from furb.measure.ngspice import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "views" / "spice" / "uwb_lna.spice"
COILS = ROOT / "models" / "inductors.lib"
FF_CORNERS = {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs"}
# the bench's reading against an operating point of the same schematic with PD held high
AGREEMENT = 0.02


def _control(text):
    return text.split(".control\n")[1].split(".endc")[0].splitlines()


def _block_files():
    for path in (SCHEMATIC, COILS):
        if not path.is_file():
            pytest.fail(f"no {path.relative_to(ROOT)}")
    return [".param vdd=1.2", ".temp 125", f".include {COILS}", f".include {SCHEMATIC}"]


# PD BENCH AGAINST AN OPERATING POINT
def test_pd_bench_reads_the_settled_current():
    """At ff 125 degC, where the power-down current is largest, the bench's figure agrees with an operating point
    at PD = 1 and code 4."""
    deck = benches.pd_deck().splitlines()
    found = ngspice.figures(ngspice.run(deck[:1] + _block_files() + deck[1:], FF_CORNERS))
    bench = ngspice.require(found, "idd_ua")

    held = ["pd held high at trim code 4"] + _block_files()
    held += ["Vdd vdd 0 1.2", "Vpd pd 0 1.2", "Vtrim2 trim2 0 1.2", "Vtrim1 trim1 0 0", "Vtrim0 trim0 0 0",
             "XDUT rfin rfout vdd 0 pd trim2 trim1 trim0 uwb_lna", "Cload rfout 0 150f", "Rsource rfin 0 50",
             ".control", "set num_threads=1", "op", "let idd_ua = -i(vdd) * 1e6", 'echo "idd_ua = $&idd_ua"',
             ".endc", ".end"]
    reference = ngspice.require(ngspice.figures(ngspice.run(held, FF_CORNERS)), "idd_ua")
    print(f"pd bench {bench:.4g} uA, operating point with PD held {reference:.4g} uA")
    assert reference > 0
    assert abs(bench / reference - 1) <= AGREEMENT


# PD BENCH CHECK
def _check(held_ua, read_ua):
    """The pd bench's own control lines on a supply that draws held_ua at the operating point and read_ua from
    10 ns on."""
    lines = ["pd bench check", "Vdd vdd 0 1.2", f"Rheld vdd 0 {1.2 / (held_ua * 1e-6):.10g}",
             f"Iread vdd 0 pwl(0 0 10n 0 11n {(read_ua - held_ua) * 1e-6:.10g})", ".control"]
    lines += _control(benches.pd_deck()) + [".endc", ".end"]
    return ngspice.require(ngspice.figures(ngspice.run(lines, {})), "idd_ua")


@pytest.mark.parametrize("share", [1.0099, 0.9901])
def test_pd_check_passes_within_one_percent(share):
    assert _check(0.648, 0.648 * share) == pytest.approx(0.648 * share, rel=1e-4)


@pytest.mark.parametrize("share", [1.0101, 0.9899])
def test_pd_check_fails_past_one_percent(share):
    with pytest.raises(MeasureError, match="exit 1"):
        _check(0.648, 0.648 * share)


@pytest.mark.parametrize("moved, fails", [(0.9e-3, False), (-0.9e-3, False), (1.1e-3, True), (-1.1e-3, True)])
def test_pd_check_floor_at_femtoamperes(moved, fails):
    # 0.1 nA held, so only the floor of 1 nA separates the cases
    if fails:
        with pytest.raises(MeasureError, match="exit 1"):
            _check(1e-4, 1e-4 + moved)
    else:
        assert _check(1e-4, 1e-4 + moved) == pytest.approx(1e-4 + moved, rel=1e-3)


def test_pd_check_fails_when_the_register_releases_the_block():
    # the block turned on draws about a milliampere
    with pytest.raises(MeasureError, match="exit 1"):
        _check(0.648, 1100.0)


# PD BENCH TEXT
def test_pd_bench_holds_the_reset_word_until_the_reset():
    lines = benches.pd_deck().splitlines()
    assert lines[0].startswith("FURB uwb_lna pd:")
    assert "XDUT rfin rfout vdd 0 pd trim2 trim1 trim0 uwb_lna" in lines
    assert f"Vhold hold 0 pwl(0 {{vdd}} {benches.HOLD:g} {{vdd}} {benches.HOLD + trim.EDGE:g} 0)" in lines
    assert "Bpd pd 0 v = max(v(pd_register), v(hold))" in lines
    assert "Btrim2 trim2 0 v = max(v(trim2_register), v(hold))" in lines
    outputs = [line for line in lines if line.startswith("Alevels ")]
    assert outputs == ["Alevels [dpd dtrim2 dtrim1 dtrim0] [pd_register trim2_register trim1 trim0] tolevels"]
    # the reset is over before the hold ends
    assert trim.RESET[1] + trim.EDGE < benches.HOLD


def test_pd_bench_reads_after_the_hold_with_bounded_steps():
    control = _control(benches.pd_deck())
    assert control[:2] == ["set num_threads=1", "op"]
    tran = [line.split() for line in control if line.startswith("tran ")]
    assert len(tran) == 1
    step, stop, _, largest = (float(word) for word in tran[0][1:])
    assert step == largest and stop / largest <= benches.PD_STEPS + 10
    read = [line for line in control if line.startswith("meas tran supply find i(vdd) at=")]
    assert read and benches.HOLD < float(read[0].split("at=")[1]) <= stop


# RELEASE BENCH TEXT
def test_release_bench_loads_pd_0_at_code_4():
    lines = benches.pd_release_deck().splitlines()
    assert lines[0].startswith("FURB uwb_lna pd_release:")
    assert "XDUT rfin rfout vdd 0 pd trim2 trim1 trim0 uwb_lna" in lines
    assert "Bpd pd 0 v = max(v(pd_register), v(hold))" in lines
    assert release.WORD == 0b0100 and release.LOAD > benches.HOLD
    stimulus = trim.stimulus(words=[release.WORD], starts=[release.LOAD])
    assert benches.register(stimulus)[0] in lines
    assert f"Vlatch latch 0 {benches._pwl(stimulus['latch'])}" in lines
    assert stimulus["latch"][1][0] == pytest.approx(release.latch())


def test_release_bench_has_a_steady_copy_at_pd_0_and_code_4():
    lines = benches.pd_release_deck().splitlines()
    assert "Vsteady steady 0 {vdd}" in lines
    assert "XSTEADY rfin_steady rfout_steady steady 0 0 steady 0 0 uwb_lna" in lines
    assert "Cload_steady rfout_steady 0 150f" in lines and "Rsource_steady rfin_steady 0 50" in lines


def test_release_bench_runs_past_the_latch_with_bounded_steps():
    control = _control(benches.pd_release_deck())
    tran = [line.split() for line in control if line.startswith("tran ")]
    step, stop, _, largest = (float(word) for word in tran[0][1:])
    assert step == largest == pytest.approx(release.RUN / release.STEPS)
    assert stop == pytest.approx(release.latch() + release.RUN, rel=1e-5)
    assert release.RUN >= 10e-6
    text = benches.pd_release_deck().lower()
    assert not re.search(r"^\s*\.(ic|nodeset)\b", text, re.MULTILINE)
    assert not re.search(r"\buic\b|\bic\s*=", text)


def test_release_wrdata_reads_back(tmp_path):
    """The deck's own write lines, run by ngspice on a node of the same name, give the columns the post reads."""
    control = _control(benches.pd_release_deck())
    writes = control[control.index("let rfout = v(rfout)"):]
    assert writes[-1] == f"wrdata {release.WAVEFORM} rfout rfout_steady"
    lines = ["wrdata of the release bench", "Vrfout rfout 0 pwl(0 0 1u 0.4)", "Vsteady rfout_steady 0 0.4",
             ".control", f"cd {tmp_path}", "tran 10n 2u"] + writes + [".endc", ".end"]
    ngspice.run(lines, {})
    wave = release.read_waveform(tmp_path / release.WAVEFORM)
    assert wave["time"][-1] == pytest.approx(2e-6)
    assert wave["rfout"][-1] == pytest.approx(0.4) and wave["rfout_steady"][0] == pytest.approx(0.4)
