"""The search over the signal path's free parameters, whose best draw is blocks/uwb_lna/choice.json.

A candidate is a choice as sizing.derive() reads it: M1's ratio to its replica, the follower's ratio and leg, each
stage's gm/ID at tt 27 degC, R1, RD3's drop, the mirror's unit width, C4, M3's drain (X or VDD) and the five
coils. A draw whose estimated power is over the budget is dropped before simulation, and every coil drawn
resonates at COIL_SRF_LEAST or more in the coil model. The rest run with the real bias (the block's own netlist,
trim code 4) at POINTS: the dc, ac, sp and noise benches of blocks/uwb_lna/benches.py and an operating point. A
candidate is kept when every point holds power (code 7 too, with MISMATCH_MW to spare), S11, mu, our gain_floor
row and 50 mV of Vds - Vdsat on the devices sizing.py asks it of; of those, the one with the greatest least gain
is the choice. NF and IIP3 are printed, not chosen on.

    python blocks/uwb_lna/search.py --count 240 --jobs 6 --start blocks/uwb_lna/search_start.json
    python blocks/uwb_lna/search.py --budget-mw 2.0 --out FILE      the same search at another power (a study)
"""
import argparse
import json
import math
import random
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from blocks.uwb_lna import benches, sizing  # noqa: E402
from blocks.uwb_lna.design import build  # noqa: E402
from furb.measure import ngspice  # noqa: E402
from furb.models import inductor_pi  # noqa: E402

SEED = 29
COUNT = 240
BUDGET_MW = 1.5
POINTS = (("ss", -40), ("ff", -40), ("ss", 125), ("ff", 125))
# limits of the specification the candidate must hold at every point, and the one it is chosen on
S11_MOST_DB = -8.0
MU_LEAST = 1.0
GAIN_LEAST_DB = 6.0
GAIN_FLOOR_DB = -5.0       # our own row gain_floor
NF_MOST_DB = 5.5
# code 4 at the highest point leaves this much under the budget for mismatch (the power_mc row's 30 samples
# at ss -40 degC read up to 0.16 mW over the nominal on c0bcd0b)
MISMATCH_MW = 0.12
COIL_SRF_LEAST = 20e9
# the unit legs that code 7 adds to code 4 into T1
CODE7_UNITS = 3
# what a draw may take
RANGES = {"m1_ratio": (8, 24), "follower_ratio": (8, 32), "follower_units": (2, 12), "r1_ohm": (20.0, 200.0),
          "shift_v": (0.02, 0.25), "mirror_w": (2.0, 4.0, 8.0, 12.0, 16.0, 24.0), "m3_drain": ("X", "VDD"),
          "gm_id": {"m1": (12.0, 20.0), "m2": (12.0, 22.0), "m3": (14.0, 22.0), "m4": (14.0, 22.0)}}
# the first RANDOM candidates are drawn whole; each later one changes the best so far (by score()) in a few
# places, a generation of GENERATION candidates at a time, so that the result does not hang on the order of the runs
RANDOM = 0.4
GENERATION = 12
CHANGE = 0.3
COIL_WIDTHS = (2.0, 2.4, 3.0, 4.0, 5.0)
COIL_SPACE = 2.1
COIL_TURNS = {"ls": (2, 5), "lg": (1, 3), "l1": (2, 6), "ld": (2, 6), "lo": (1, 4)}
COIL_DIAMETER = (40.0, 160.0)
COIL_TRIES = 200
C4 = ([10.0, 10.0, 1, 1], [10.0, 10.0, 2, 1], [18.0, 18.0, 1, 1], [18.0, 18.0, 2, 1], [18.0, 18.0, 5, 2])


class SearchError(RuntimeError):
    pass


# DRAWS
def least_diameter(w):
    """2.5 (4 w + 5 s) + 10 um, which stays over the PCell's least inner diameter at these widths and turns (the
    primitive refuses a coil under it, and a refusal voids the candidate before simulation)."""
    return max(COIL_DIAMETER[0], 2.5 * (4 * w + 5 * COIL_SPACE) + 10)


def coil_fits(w, d, turns):
    """Whether a coil of w, COIL_SPACE, d and turns resonates at COIL_SRF_LEAST or more in the coil model."""
    if d < least_diameter(w) or d > COIL_DIAMETER[1]:
        return False
    try:
        inductor_pi.check(w * 1e-6, COIL_SPACE * 1e-6, d * 1e-6, turns)
        return inductor_pi.self_resonance(w * 1e-6, COIL_SPACE * 1e-6, d * 1e-6, turns) >= COIL_SRF_LEAST
    except ValueError:
        return False


def coil(rng, key):
    """A coil [w, s, d, turns] for key whose self-resonance (coil model, 27 degC) is at least COIL_SRF_LEAST."""
    low, high = COIL_TURNS[key]
    for _ in range(COIL_TRIES):
        w, turns = rng.choice(COIL_WIDTHS), rng.randint(low, high)
        d = round(rng.uniform(least_diameter(w), COIL_DIAMETER[1]))
        if coil_fits(w, d, turns):
            return [w, COIL_SPACE, float(d), turns]
    raise SearchError(f"no coil for {key} resonating at {COIL_SRF_LEAST / 1e9:g} GHz or more in {COIL_TRIES} tries")


def change_coil(rng, key, old):
    """old with its diameter, turns or width moved one step, kept only if it still fits; else old."""
    w, s, d, turns = old
    low, high = COIL_TURNS[key]
    for _ in range(COIL_TRIES):
        step = rng.choice(("d", "d", "turns", "w"))
        nw, nd, nturns = w, d, turns
        if step == "d":
            nd = float(round(d * rng.uniform(0.85, 1.15)))
        elif step == "turns":
            nturns = min(high, max(low, turns + rng.choice((-1, 1))))
        else:
            index = COIL_WIDTHS.index(w) if w in COIL_WIDTHS else 0
            nw = COIL_WIDTHS[min(len(COIL_WIDTHS) - 1, max(0, index + rng.choice((-1, 1))))]
        if coil_fits(nw, nd, nturns):
            return [nw, s, nd, nturns]
    return list(old)


def change(rng, choice):
    """A copy of choice with each free parameter changed with probability CHANGE, at least one of them."""
    new = json.loads(json.dumps(choice))
    keys = ["m1_ratio", "follower_ratio", "follower_units", "r1_ohm", "shift_v", "mirror_w", "m3_drain", "c4",
            *(f"gm_id.{key}" for key in RANGES["gm_id"]), "ls", "lg", "l1", "ld", "lo"]
    picked = [key for key in keys if rng.random() < CHANGE] or [rng.choice(keys)]
    for key in picked:
        if key.startswith("gm_id."):
            device = key.split(".")[1]
            low, high = RANGES["gm_id"][device]
            new["gm_id"][device] = round(min(high, max(low, new["gm_id"][device] + rng.uniform(-1.5, 1.5))), 2)
        elif key == "r1_ohm":
            low, high = RANGES["r1_ohm"]
            new["r1_ohm"] = round(min(high, max(low, new["r1_ohm"] * rng.uniform(0.8, 1.25))), 1)
        elif key == "c4":
            options = [list(item) for item in C4]
            index = options.index(new["c4"]) if new["c4"] in options else 0
            new["c4"] = options[min(len(options) - 1, max(0, index + rng.choice((-1, 1))))]
        elif key == "m3_drain":
            new["m3_drain"] = "VDD" if new["m3_drain"] == "X" else "X"
        elif key == "mirror_w":
            options = RANGES["mirror_w"]
            index = options.index(new["mirror_w"]) if new["mirror_w"] in options else 0
            new["mirror_w"] = options[min(len(options) - 1, max(0, index + rng.choice((-1, 1))))]
        elif key == "shift_v":
            low, high = RANGES["shift_v"]
            new["shift_v"] = round(min(high, max(low, new["shift_v"] + rng.uniform(-0.03, 0.03))), 3)
        elif key in RANGES:
            low, high = RANGES[key]
            new[key] = min(high, max(low, new[key] + rng.choice((-2, -1, 1, 2))))
        else:
            new[key] = change_coil(rng, key, new[key])
    return new


def estimate_mw(choice):
    """Supply power at code 7 in mW from the currents sizing.derive() aims at: M1's and M3's (through M2 or
    from VDD, as M3's drain says), the three units code 7 adds to MB1 times M1's ratio, and every leg of the mirror
    (all on at code 7)."""
    flow = sizing.currents(choice)
    code7 = choice["m1_ratio"] * CODE7_UNITS * sizing.UNIT_UA
    legs = sum(sizing.LEGS) + choice["follower_units"]
    return (flow["m1"] + flow["m3"] + code7 + legs * sizing.UNIT_UA) * sizing.VDD * 1e-3


def draw(rng):
    """One candidate choice."""
    gm_id = {key: round(rng.uniform(*span), 2) for key, span in RANGES["gm_id"].items()}
    choice = {"gm_id": gm_id, "m1_ratio": rng.randint(*RANGES["m1_ratio"]),
              "follower_ratio": rng.randint(*RANGES["follower_ratio"]),
              "follower_units": rng.randint(*RANGES["follower_units"]),
              "r1_ohm": round(rng.uniform(*RANGES["r1_ohm"]), 1),
              "shift_v": round(rng.uniform(*RANGES["shift_v"]), 3), "mirror_w": rng.choice(RANGES["mirror_w"]),
              "m3_drain": rng.choice(RANGES["m3_drain"])}
    for key in ("ls", "lg", "l1", "ld", "lo"):
        choice[key] = coil(rng, key)
    choice["c4"] = list(rng.choice(C4))
    return choice


# EVALUATION
def _bench(deck, spice, temp):
    lines = deck.splitlines()
    return lines[:1] + sizing.bench_head(spice, temp) + lines[1:]


def headroom(spice, corner, temp):
    """The least Vds - Vdsat in V of sizing.py's saturated devices, and its device."""
    _, devices = sizing.operating_point(spice, corner, temp)
    room = sizing.headroom(devices)
    least = min(room, key=room.get)
    return room[least], least


DECKS = ((benches.dc_deck, ("power_mw", "power_code7_mw")), (benches.ac_deck, ("gain_min_db", "gain_10g6_db")),
         (benches.sp_deck, ("s11_max_db", "mu_min")), (benches.noise_deck, ("nf_max_db",)))


def run_point(spice, corner, temp):
    sections = dict(zip(("mos", "res", "cap"), sizing.CORNERS[corner]))
    found = {}
    for deck, names in DECKS:
        figures = ngspice.figures(ngspice.run(_bench(deck(), spice, temp), sections))
        found.update({name: ngspice.require(figures, name) for name in names})
    found["headroom_v"], found["headroom_device"] = headroom(spice, corner, temp)
    return found


def evaluate(choice, folder):
    """The figures of one candidate at every point of POINTS."""
    spice = Path(folder) / "uwb_lna.spice"
    spice.write_text(build(sizing.derive(choice), source="blocks/uwb_lna/search.py").spice())
    return {f"{corner}_{temp}": run_point(spice, corner, temp) for corner, temp in POINTS}


def failures(results, budget_mw=BUDGET_MW):
    """What keeps a candidate from being chosen, one line each; an empty list keeps it."""
    found = []
    for name, point in results.items():
        if point["gain_min_db"] < GAIN_FLOOR_DB:
            found.append(f"{name}: least gain {point['gain_min_db']:.2f} dB under {GAIN_FLOOR_DB} dB")
        if point["power_code7_mw"] > budget_mw:
            found.append(f"{name}: {point['power_code7_mw']:.3f} mW at code 7 over {budget_mw} mW")
        if point["power_mw"] + MISMATCH_MW > budget_mw:
            found.append(f"{name}: {point['power_mw']:.3f} mW at code 4 leaves under {MISMATCH_MW} mW for mismatch")
        if point["s11_max_db"] > S11_MOST_DB:
            found.append(f"{name}: S11 {point['s11_max_db']:.2f} dB over {S11_MOST_DB} dB")
        if point["mu_min"] < MU_LEAST:
            found.append(f"{name}: mu {point['mu_min']:.3f} under {MU_LEAST}")
        if point["headroom_v"] < sizing.HEADROOM_V:
            found.append(f"{name}: {point['headroom_device']} Vds - Vdsat {point['headroom_v'] * 1e3:.0f} mV under "
                         f"{sizing.HEADROOM_V * 1e3:.0f} mV")
    return found


def least(results, figure):
    """The least value of a figure over the points; max for figures whose limit is a most."""
    values = [point[figure] for point in results.values()]
    if not values:
        raise SearchError(f"no point holds {figure}")
    return min(values)


def worst(results, figure):
    values = [point[figure] for point in results.values()]
    if not values:
        raise SearchError(f"no point holds {figure}")
    return max(values)


def score(item):
    """The least gain less a penalty for each limit missed: 1 dB a dB of S11, a 20 mV of headroom, a 0.01 mW of
    power and a 0.01 of mu, and 2 dB a dB of gain under our gain_floor row. Only a guide for the changes; the
    choice is best()."""
    if "points" not in item:
        return -math.inf
    penalty = max(0.0, GAIN_FLOOR_DB - item["gain_min_db"]) * 2
    for point in item["points"].values():
        penalty += max(0.0, point["s11_max_db"] - S11_MOST_DB)
        penalty += max(0.0, sizing.HEADROOM_V - point["headroom_v"]) * 50
        penalty += max(0.0, point["power_code7_mw"] - item["budget_mw"]) * 100
        penalty += max(0.0, point["power_mw"] + MISMATCH_MW - item["budget_mw"]) * 100
        penalty += max(0.0, MU_LEAST - point["mu_min"]) * 100
    return item["gain_min_db"] - penalty


def best(candidates):
    """The kept candidate with the greatest least gain; the earlier draw wins a tie. None if none is kept."""
    kept = [item for item in candidates if not item["failures"]]
    if not kept:
        return None
    return max(kept, key=lambda item: (item["gain_min_db"], -item["index"]))


def row_summary(results):
    return {"gain_min_db": least(results, "gain_min_db"), "nf_max_db": worst(results, "nf_max_db"),
            "s11_max_db": worst(results, "s11_max_db"), "power_code7_mw": worst(results, "power_code7_mw"),
            "mu_min": least(results, "mu_min"), "headroom_mv": least(results, "headroom_v") * 1e3}


def fits(choice, budget_mw):
    return estimate_mw(choice) <= budget_mw


def search(count, seed, jobs, budget_mw, start=None):
    """count candidates, RANDOM of them drawn whole and the rest changed from the best so far, jobs at a time."""
    rng = random.Random(seed)
    candidates, dropped = [], 0

    def one(index, choice):
        with tempfile.TemporaryDirectory() as folder:
            try:
                results = evaluate(choice, folder)
            except (ngspice.MeasureError, ValueError) as error:
                return {"index": index, "choice": choice, "failures": [f"candidate: no figures, {error}"],
                        "gain_min_db": -math.inf, "budget_mw": budget_mw}
        return {"index": index, "choice": choice, "points": results, "failures": failures(results, budget_mw),
                "budget_mw": budget_mw, **row_summary(results)}

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        while len(candidates) < count:
            batch = []
            while len(batch) < min(GENERATION, count - len(candidates)):
                index = len(candidates) + len(batch)
                if index == 0 and start is not None:
                    choice = json.loads(json.dumps(start))
                elif index < RANDOM * count or not candidates:
                    choice = draw(rng)
                else:
                    choice = change(rng, max(candidates, key=lambda item: (score(item), -item["index"]))["choice"])
                if not fits(choice, budget_mw):
                    dropped += 1
                    if dropped > 200 * count:
                        raise SearchError(f"no draw fits {budget_mw} mW by estimate in {dropped} draws")
                    continue
                batch.append((index, choice))
            candidates += list(pool.map(lambda job: one(*job), batch))
    return candidates, dropped


def main():
    parser = argparse.ArgumentParser(description="search the LNA's signal path and write the best choice")
    parser.add_argument("--count", type=int, default=COUNT, help="candidates simulated")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--jobs", type=int, default=2, help="candidates at a time, one ngspice thread each")
    parser.add_argument("--budget-mw", type=float, default=BUDGET_MW)
    parser.add_argument("--out", default=str(sizing.CHOICE))
    parser.add_argument("--start", help="a choice record whose choice is the first candidate")
    args = parser.parse_args()
    start = sizing.load_choice(args.start) if args.start else None
    candidates, dropped = search(args.count, args.seed, args.jobs, args.budget_mw, start)
    chosen = best(candidates)
    kept = sum(not item["failures"] for item in candidates)
    print(f"{args.count} candidates simulated (seed {args.seed}, {dropped} draws dropped over {args.budget_mw} mW by "
          f"estimate), {kept} hold power, S11, mu and headroom at {', '.join(f'{c} {t}' for c, t in POINTS)} degC")
    ranked = sorted((item for item in candidates if not item["failures"]), key=lambda item: -item["gain_min_db"])
    print("| draw | M3's drain | least gain dB | worst NF dB | worst S11 dB | code 7 mW | least mu | least Vds-Vdsat mV |")
    print("|---:|---|---:|---:|---:|---:|---:|---:|")
    for item in ranked[:10]:
        print(f"| {item['index']} | {item['choice']['m3_drain']} | {item['gain_min_db']:.2f} | {item['nf_max_db']:.2f} | "
              f"{item['s11_max_db']:.2f} | {item['power_code7_mw']:.3f} | {item['mu_min']:.3f} | {item['headroom_mv']:.0f} |")
    drains = {}
    for drain in RANGES["m3_drain"]:
        tried = [item for item in candidates if item["choice"]["m3_drain"] == drain]
        held = [item for item in tried if not item["failures"]]
        top = max(held, key=lambda item: item["gain_min_db"], default=None)
        drains[drain] = {"tried": len(tried), "kept": len(held), "best_gain_db": top["gain_min_db"] if top else None}
        print(f"M3's drain at {drain}: {len(tried)} candidates, {len(held)} kept, best least gain "
              + (f"{top['gain_min_db']:.2f} dB (draw {top['index']})" if top else "none"))
    reasons = {}
    for item in candidates:
        for line in item["failures"]:
            kind = re.sub(r"(?<![\w.])-?\d+(\.\d+)?", "#", line.split(": ", 1)[1])
            reasons[kind] = reasons.get(kind, 0) + 1
    for kind, number in sorted(reasons.items(), key=lambda item: -item[1]):
        print(f"refused {number} times: {kind}")
    rows = {"gain": sum(item["gain_min_db"] >= GAIN_LEAST_DB for item in ranked),
            "nf": sum(item["nf_max_db"] <= NF_MOST_DB for item in ranked)}
    print(f"kept candidates meeting the gain row at every point: {rows['gain']}; the NF row: {rows['nf']}")
    top = max(candidates, key=lambda item: (score(item), -item["index"]))
    print(f"best by score: draw {top['index']}, score {score(top):.2f}, least gain {top['gain_min_db']:.2f} dB; "
          f"{'; '.join(top['failures']) or 'holds every limit'}")
    print(json.dumps(top["choice"]))
    if chosen is None:
        print(f"search.py: no candidate of {args.count} holds the limits", file=sys.stderr)
        return 1
    start_words = f" --start {args.start}" if args.start else ""
    record = {"generated": f"by blocks/uwb_lna/search.py --count {args.count} --seed {args.seed} --budget-mw "
                           f"{args.budget_mw:g}{start_words}; do not edit",
              "draw": chosen["index"], "kept": kept, "drains": drains, "summary": {key: chosen[key] for key in (
                  "gain_min_db", "nf_max_db", "s11_max_db", "power_code7_mw", "mu_min", "headroom_mv")},
              "points": chosen["points"], "choice": chosen["choice"]}
    Path(args.out).write_text(json.dumps(record, indent=1) + "\n")
    print(f"draw {chosen['index']} written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
