import json

import pytest

from furb import kit as kits
from tests.cases.fake_kit import copy_kit


def fresh(root):
    kits.load.cache_clear()
    return kits.load("ihp-sg13g2", str(root))


def test_reads_the_kit():
    kit = fresh(kits.os.environ["PDK_ROOT"])
    assert kit.layer("Activ") == (1, 0)
    assert kit.layer("Metal1", "pin") == (8, 2)
    assert kit.rule("Cnt_a") == pytest.approx(0.16)
    assert kit.rule("nmos_minW") == pytest.approx(0.15)
    assert kit.conductor("TopMetal2")["RPSQ"] == pytest.approx(0.011)
    assert kit.grid == pytest.approx(0.005)


def test_unknown_kit_is_named():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        kits.load("nokit")


@pytest.mark.parametrize("relative", [kits.LAYER_FILE, kits.RULE_FILE, kits.STACK_FILE])
def test_missing_file_is_named(tmp_path, relative):
    copy_kit(tmp_path)
    (tmp_path / "ihp-sg13g2" / relative).unlink()
    with pytest.raises(kits.KitError, match="kit file missing: .*" + relative.split("/")[-1]):
        fresh(tmp_path)


def test_garbled_json_is_named(tmp_path):
    root = copy_kit(tmp_path)
    path = root / kits.RULE_FILE
    path.write_text(path.read_text()[:-40])
    with pytest.raises(kits.KitError, match="rule file garbled"):
        fresh(tmp_path)


def test_rule_file_without_tech_params(tmp_path):
    root = copy_kit(tmp_path)
    (root / kits.RULE_FILE).write_text(json.dumps({"Layers": {}}))
    with pytest.raises(kits.KitError, match="no techParams"):
        fresh(tmp_path)


def test_missing_rule_is_named(tmp_path):
    root = copy_kit(tmp_path)
    path = root / kits.RULE_FILE
    data = json.loads(path.read_text())
    del data["techParams"]["Cnt_a"]
    path.write_text(json.dumps(data))
    kit = fresh(tmp_path)
    with pytest.raises(kits.KitError, match="rule Cnt_a missing"):
        kit.rule("Cnt_a")


def test_missing_layer_is_named():
    kit = fresh(kits.os.environ["PDK_ROOT"])
    with pytest.raises(kits.KitError, match="layer Activ.nosuch missing"):
        kit.layer("Activ", "nosuch")


def test_garbled_layer_file(tmp_path):
    root = copy_kit(tmp_path)
    (root / kits.LAYER_FILE).write_text("<layer-properties><properties>")
    with pytest.raises(kits.KitError, match="layer file garbled"):
        fresh(tmp_path)


def test_garbled_stack_line(tmp_path):
    root = copy_kit(tmp_path)
    path = root / kits.STACK_FILE
    path.write_text(path.read_text() + "CONDUCTOR Metal9 THICKNESS=1\n")
    with pytest.raises(kits.KitError, match="stack file line .* not understood"):
        fresh(tmp_path)


def test_kit_lengths():
    assert kits.length_um("0.15u") == pytest.approx(0.15)
    assert kits.length_um("1m") == pytest.approx(1000)
    with pytest.raises(kits.KitError):
        kits.length_um("wide")


@pytest.fixture(autouse=True)
def clear_cache():
    yield
    kits.load.cache_clear()


def test_permittivity_sum_over_topmetal2():
    kit = kits.load()
    bottom, top = kit.heights()[0]["TopMetal2"]
    # 3 um of oxide (4.1) beside the metal, and 0.4 um of nitride (6.6) with 0.6 um of air above it
    assert kit.permittivity_sum(bottom, top) == pytest.approx(12.3)
    assert kit.permittivity_sum(top, top + 1.0) == pytest.approx(0.4 * 6.6 + 0.6)


def test_permittivity_sum_outside_the_stack_fails():
    kit = kits.load()
    _, dielectrics = kit.heights()
    ceiling = max(top for _, top, _ in dielectrics)
    with pytest.raises(kits.KitError, match="no dielectric"):
        kit.permittivity_sum(ceiling + 1, ceiling + 2)
