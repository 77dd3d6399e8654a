import math
import statistics
from concurrent.futures import ThreadPoolExecutor

import pytest

from furb import kit as kits
from furb.models.mismatch import device_sigma, ratio_sigma, simulate
from tests.cases.fake_kit import copy_kit

KIT_MISMATCH = {"delvto": 0.004, "factuo": 0.0, "dw": 0.0, "dl": 0.0}


def test_threshold_term_alone():
    # 5 /V x 4 mV / sqrt(1 um x 4 um) for each of two single-finger devices, added in quadrature
    assert ratio_sigma(KIT_MISMATCH, 1.0, 4.0, 1, 1, 5.0) == pytest.approx(math.sqrt(2) * 5 * 0.004 / 2)


def test_fingers_average():
    one = device_sigma(KIT_MISMATCH, 1.0, 4.0, 1, 5.0)
    assert device_sigma(KIT_MISMATCH, 1.0, 4.0, 4, 5.0) == pytest.approx(one / 2)


def test_width_term_scales_with_finger():
    widths = {"delvto": 0.0, "factuo": 0.0, "dw": 4e-9, "dl": 0.0}
    assert device_sigma(widths, 2.0, 4.0, 1, 5.0) == pytest.approx(0.002)


@pytest.mark.parametrize("arguments", [(1.0, 4.0, 0, 5.0), (0.0, 4.0, 1, 5.0), (1.0, 4.0, 1, -1.0)])
def test_bad_device_fails(arguments):
    with pytest.raises(ValueError):
        device_sigma(KIT_MISMATCH, *arguments)


def test_kit_mismatch_read():
    values = kits.load().mismatch("nmos")
    assert values["delvto"] == pytest.approx(0.0039)
    assert set(values) == {"delvto", "factuo", "dw", "dl"}


@pytest.mark.parametrize("text, words", [
    (".param sg13g2_lv_nmos_delvto_mm = 0.0039\n", "factuo_mm missing"),
    (".param sg13g2_lv_nmos_delvto_mm = wide\n.param sg13g2_lv_nmos_factuo_mm = 0.005\n"
     ".param sg13g2_lv_nmos_dw_mm = 4e-9\n.param sg13g2_lv_nmos_dl_mm = 2e-9\n", "is no number"),
])
def test_garbled_mismatch_file_fails(tmp_path, text, words):
    root = copy_kit(tmp_path)
    path = root / kits.MISMATCH_FILE
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    kits.load.cache_clear()
    try:
        with pytest.raises(kits.KitError, match=words):
            kits.load("ihp-sg13g2", str(tmp_path)).mismatch("nmos")
    finally:
        kits.load.cache_clear()


def test_missing_mismatch_file_fails(tmp_path):
    copy_kit(tmp_path)
    kits.load.cache_clear()
    try:
        with pytest.raises(kits.KitError, match="kit file missing"):
            kits.load("ihp-sg13g2", str(tmp_path)).mismatch("nmos")
    finally:
        kits.load.cache_clear()


def test_hand_sigma_against_monte_carlo():
    # the 1:1 unit of the grid: 4 fingers of 1 um x 4 um on each side, 20 uA in
    finger, length, fingers, current = 1.0, 4.0, 4, 20e-6
    _, gm = simulate("nmos", finger, length, fingers, fingers, current, mismatch=False)
    hand = ratio_sigma(kits.load().mismatch("nmos"), finger, length, fingers, fingers, gm / (current / fingers))
    with ThreadPoolExecutor(max_workers=4) as pool:
        ratios = list(pool.map(lambda seed: simulate("nmos", finger, length, fingers, fingers, current,
                                                     seed=seed)[0], range(1, 31)))
    simulated = statistics.stdev(ratios) / statistics.mean(ratios)
    # 30 samples estimate a sigma within about 13 %; a factor of 2 either way must not pass
    assert 0.7 < simulated / hand < 1.4, (simulated, hand)
