import shutil
import subprocess
from pathlib import Path

import pytest

from blocks.uwb_lna import benches
from furb.measure import ngspice, trim

ROOT = Path(__file__).resolve().parents[1]
REGISTER = ROOT / "blocks" / "uwb_lna" / "control.v"
BENCH = ROOT / "tests" / "cases" / "control_tb.v"


def test_register_in_icarus(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    compiled = tmp_path / "control.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(REGISTER), str(BENCH)], check=True)
    run = subprocess.run(["vvp", str(compiled)], capture_output=True, text=True, check=True)
    failures = [line for line in run.stdout.splitlines() if line.startswith("FAIL")]
    assert not failures, "\n".join(failures)
    assert "PASS control register" in run.stdout


def _outputs_after(register_library, words):
    """PD and TRIM2..0 in volts after loading each word, through the benches' own d_cosim lines."""
    starts = [10e-9 + 30e-9 * index for index in range(len(words))]
    lines = ["register through d_cosim"]
    lines += [line.replace(benches.LIBRARY, str(register_library))
              for line in benches.register(trim.stimulus(words, starts))]
    lines += [f"Rload{name} {name} 0 1meg" for name in benches.REGISTER_OUTPUTS]
    stop = starts[-1] + 29e-9
    lines += [".control", f"tran 0.1n {stop:g}"]
    reads = [5e-9] + [start + 25e-9 for start in starts]
    for number, moment in enumerate(reads):
        for name in benches.REGISTER_OUTPUTS:
            vector = f"{name}_{number}"
            lines += [f"meas tran {vector} find v({name}) at={moment:g}", f'echo "{vector} = $&{vector}"']
    lines += [".endc", ".end"]
    found = ngspice.figures(ngspice.run(lines, {}))
    states = []
    for number in range(len(reads)):
        values = [found[f"{name}_{number}"] for name in benches.REGISTER_OUTPUTS]
        states.append(sum((1 << (3 - index)) for index, value in enumerate(values) if value > 0.6))
    return states


def test_bench_wiring_of_the_register(register_library):
    # reset, then words whose bits land in PD, TRIM2, TRIM1 and TRIM0 one at a time
    states = _outputs_after(register_library, [0b1000, 0b0100, 0b0010, 0b0001, 0b0110])
    assert states == [0b1100, 0b1000, 0b0100, 0b0010, 0b0001, 0b0110]
    # the word that the pd benches hold at their operating point
    assert states[0] == benches.RESET_WORD
