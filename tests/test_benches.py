import re
import shutil
import subprocess

import pytest

from furb.benches import greatest, least


def run_control(tmp_path, lines):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "least.sp"
    deck.write_text("least of scalars\nV1 a 0 1\nR1 a 0 1\n.control\nop\n" + "\n".join(lines) + "\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60,
                         cwd=tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


@pytest.mark.parametrize("pick, reference", [(least, min), (greatest, max)])
@pytest.mark.parametrize("values", [(0.99, 0.98, 0.995), (0.98, 0.99, 0.995), (0.995, 0.99, 0.98)])
def test_pick_in_any_order(tmp_path, pick, reference, values):
    names = [f"value{index}" for index in range(len(values))]
    lines = [f"let {name} = {value}" for name, value in zip(names, values)]
    lines += pick(names, "worst")
    lines.append('echo "worst = $&worst"')
    match = re.search(r"^worst = (\S+)", run_control(tmp_path, lines), re.MULTILINE)
    assert match
    assert float(match.group(1)) == pytest.approx(reference(values))


def test_least_of_nothing_fails():
    with pytest.raises(ValueError):
        least([], "worst")


def test_greatest_of_nothing_fails():
    with pytest.raises(ValueError):
        greatest([], "worst")
