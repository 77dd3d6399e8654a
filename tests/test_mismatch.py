import math
import re
import statistics
from concurrent.futures import ThreadPoolExecutor

import pytest

from furb import kit as kits
from furb.benches import UNIT_CURRENT
from furb.models.mismatch import device_sigma, mirror_sigma, ratio_sigma, simulate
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


@pytest.mark.parametrize("arguments, words", [
    ((1.0, 0.0, 1, 5.0), "length = 0.0"),
    ((1.0, 0, 1, 5.0), "length = 0"),
    ((1.0, -4.0, 1, 5.0), "length = -4.0"),
    ((1.0, float("nan"), 1, 5.0), "length = nan"),
    ((1.0, float("inf"), 1, 5.0), "length = inf"),
    ((float("nan"), 4.0, 1, 5.0), "finger width = nan"),
    ((float("inf"), 4.0, 1, 5.0), "finger width = inf"),
    ((-1.0, 4.0, 1, 5.0), "finger width = -1.0"),
    ((True, 4.0, 1, 5.0), "finger width = True"),
    ((1.0, 4.0, 1, float("nan")), "gm/Id = nan"),
    ((1.0, 4.0, 1, float("inf")), "gm/Id = inf"),
    ((1.0, 4.0, 1, 0.0), "gm/Id = 0.0"),
    ((1.0, 4.0, -2, 5.0), "fingers = -2"),
    ((1.0, 4.0, 2.5, 5.0), "fingers = 2.5"),
    ((1.0, 4.0, 2.0, 5.0), "fingers = 2.0"),
    ((1.0, 4.0, True, 5.0), "fingers = True"),
    ((1.0, 4.0, float("inf"), 5.0), "fingers = inf"),
    ((1.0, 4.0, float("nan"), 5.0), "fingers = nan"),
])
def test_bad_device_is_named(arguments, words):
    with pytest.raises(ValueError, match=re.escape(words)):
        device_sigma(KIT_MISMATCH, *arguments)


@pytest.mark.parametrize("arguments", [
    (float("nan"), 4.0, 1, 1, 5.0), (1.0, 0.0, 1, 1, 5.0), (1.0, 4.0, 1, 0, 5.0), (1.0, 4.0, 1.5, 1, 5.0),
])
def test_bad_mirror_fails(arguments):
    with pytest.raises(ValueError):
        ratio_sigma(KIT_MISMATCH, *arguments)


# WIDTH AND LENGTH TERMS
EDGES = {"delvto": 0.0, "factuo": 0.0, "dw": 4e-9, "dl": 2e-9}


def test_width_and_length_terms_keep_their_sides():
    # 4 nm over a 2 um finger and 2 nm over a 0.5 um length: 0.2 % and 0.4 %; swapped they would be 0.8 % and 0.1 %
    assert device_sigma(EDGES, 2.0, 0.5, 1, 5.0) == pytest.approx(math.hypot(0.002, 0.004))
    assert ratio_sigma(EDGES, 2.0, 0.5, 1, 1, 5.0) == pytest.approx(math.sqrt(2) * math.hypot(0.002, 0.004))


def test_grid_mirror_sigma_keeps_finger_and_length():
    # 8 um in 4 fingers of 2 um, l = 4 um, 1:2 between D0 and D1: 4 input fingers, 8 output fingers
    parameters = {"kind": "nmos", "w": 8.0, "l": 4.0, "nf": 4, "ratios": [1, 2, 4], "rows": 2, "ring": 1.0}
    area, gm_over_id, sigma = mirror_sigma(EDGES, parameters, 1e-4)
    per_finger = math.hypot(4e-3 / 2.0, 2e-3 / 4.0)
    assert sigma == pytest.approx(per_finger * math.sqrt(1 / 4 + 1 / 8))
    assert area == pytest.approx(32.0)
    assert gm_over_id == pytest.approx(1e-4 / (UNIT_CURRENT * 8.0 / 4.0 / 4))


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
    print(f"sigma/mean of D1/D0: 30 samples {simulated * 100:.3f} %, hand {hand * 100:.3f} %")
    # 30 samples estimate a sigma within about 13 %; a factor of 2 either way must not pass
    assert 0.7 < simulated / hand < 1.4, (simulated, hand)
