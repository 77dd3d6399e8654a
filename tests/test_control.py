import shutil
import subprocess
from pathlib import Path

import pytest

from blocks.uwb_lna import benches
from furb.measure import ngspice, trim

ROOT = Path(__file__).resolve().parents[1]
REGISTER = ROOT / "blocks" / "uwb_lna" / "control.v"
BENCH = ROOT / "tests" / "cases" / "control_tb.v"
THRESHOLD = 0.6


def test_register_in_icarus(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    compiled = tmp_path / "control.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(REGISTER), str(BENCH)], check=True)
    run = subprocess.run(["vvp", str(compiled)], capture_output=True, text=True, check=True)
    failures = [line for line in run.stdout.splitlines() if line.startswith("FAIL")]
    assert not failures, "\n".join(failures)
    assert "PASS control register" in run.stdout


def _through_cosim(register_library):
    """control.v itself in d_cosim, in place of the benches' flip-flops."""
    def lines(stimulus):
        found = benches.register(stimulus)
        first = next(index for index, line in enumerate(found) if line.startswith("Areset"))
        last = next(index for index, line in enumerate(found) if line.startswith(".model flop"))
        digital_in = " ".join(f"d{name}" for name in benches.REGISTER_INPUTS)
        digital_out = " ".join(f"d{name}" for name in benches.REGISTER_OUTPUTS)
        return found[:first] + [f"Aregister [{digital_in}] [{digital_out}] control",
                                f'.model control d_cosim simulation="{register_library}"'] + found[last + 1:]
    return lines


def _states(register, stimulus, reads, stop):
    """The word {PD, TRIM2..0} on the register's output pins at each read time."""
    lines = ["control register"] + register(stimulus)
    lines += [f"Rload{name} {name} 0 1meg" for name in benches.REGISTER_OUTPUTS]
    lines += [".control", f"tran 0.1n {stop:g}"]
    for number, moment in enumerate(reads):
        for name in benches.REGISTER_OUTPUTS:
            vector = f"{name}_{number}"
            lines += [f"meas tran {vector} find v({name}) at={moment:g}", f'echo "{vector} = $&{vector}"']
    lines += [".endc", ".end"]
    found = ngspice.figures(ngspice.run(lines, {}))
    states = []
    for number in range(len(reads)):
        values = [found[f"{name}_{number}"] for name in benches.REGISTER_OUTPUTS]
        assert all(value < 0.1 or value > 1.1 for value in values), f"a pin between levels at read {number}"
        states.append(sum((1 << (3 - index)) for index, value in enumerate(values) if value > THRESHOLD))
    return states


def _after(register, words):
    """The word after the reset, then after loading each of words, 30 ns apart."""
    starts = [10e-9 + 30e-9 * index for index in range(len(words))]
    reads = [5e-9] + [start + 25e-9 for start in starts]
    return _states(register, trim.stimulus(words, starts), reads, starts[-1] + 29e-9)


# reset, then words whose bits land in PD, TRIM2, TRIM1 and TRIM0 one at a time
WORDS = [0b1000, 0b0100, 0b0010, 0b0001, 0b0110]


def test_bench_wiring_of_the_register():
    states = _after(benches.register, WORDS)
    assert states == [0b1100] + WORDS
    # the word that the pd benches hold at their operating point
    assert states[0] == benches.RESET_WORD


def test_flip_flops_load_as_control_v(register_library):
    cosim = _through_cosim(register_library)
    assert _after(benches.register, WORDS) == _after(cosim, WORDS)
    # the trim bench's own stimulus: codes 0 to 7 with PD = 0, read where the trim post script reads them
    reads = trim.read_times()
    for register in (benches.register, cosim):
        assert _states(register, trim.stimulus(), reads, trim.stop_time()) == list(range(trim.CODES))


def test_flip_flops_reset_as_control_v(register_library):
    # a reset after a load sets both stages: a word latched with no new bits shifted in reads the reset word again
    stimulus = trim.stimulus([0b0011], [10e-9])
    low, high = 40e-9, 45e-9
    stimulus["rst_n"] = [(0.0, 1.2), (1e-9, 1.2), (1.1e-9, 0.0), (4e-9, 0.0), (4.1e-9, 1.2),
                         (low, 1.2), (low + 0.1e-9, 0.0), (high, 0.0), (high + 0.1e-9, 1.2)]
    stimulus["latch"] = stimulus["latch"] + [(50e-9, 0.0), (50.1e-9, 1.2), (52e-9, 1.2), (52.1e-9, 0.0)]
    reads = [35e-9, 47e-9, 55e-9]
    expected = [0b0011, benches.RESET_WORD, benches.RESET_WORD]
    assert _states(benches.register, stimulus, reads, 60e-9) == expected
    assert _states(_through_cosim(register_library), stimulus, reads, 60e-9) == expected
