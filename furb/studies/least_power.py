"""The least supply power at which the signal path's search meets the gain, NF and IIP3 rows, up to 3 mW.

A study, not a design: blocks/uwb_lna/search.py is run at each budget with the same seed, count and start, and the
IIP3 bench runs on the TOP kept candidates of each budget (by least gain) at the search's points.
"""
import argparse
import math
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

BUDGETS_MW = (1.5, 2.0, 2.5, 3.0)
COUNT = 96
TOP = 3
IIP3_LEAST_DBM = -10.0


class StudyError(RuntimeError):
    pass


def iip3_points(choice, jobs):
    """The IIP3 bench's intercept at each of the search's points, None where the bench gives no value."""
    sys.path.insert(0, str(ROOT))
    from blocks.uwb_lna import benches, search, sizing
    from blocks.uwb_lna.design import build
    from furb.measure import iip3, ngspice

    with tempfile.TemporaryDirectory() as folder:
        spice = Path(folder) / "uwb_lna.spice"
        spice.write_text(build(sizing.derive(choice), source="furb/studies/least_power.py").spice())

        def one(point):
            corner, temp = point
            run = Path(folder) / f"{corner}_{temp}"
            run.mkdir()
            sections = dict(zip(("mos", "res", "cap"), sizing.CORNERS[corner]))
            ngspice.run(search._bench(benches.iip3_deck(), spice, temp), sections, folder=run)
            try:
                return iip3.measure(run)["iip3_dbm"]
            except ngspice.MeasureError:
                return None

        with ThreadPoolExecutor(max_workers=jobs) as pool:
            return dict(zip((f"{corner}_{temp}" for corner, temp in search.POINTS), pool.map(one, search.POINTS)))


def least_iip3(values):
    """The least intercept over the points; a point without a value makes it None (no value is no pass)."""
    if not values:
        raise StudyError("no IIP3 point")
    if any(value is None for value in values.values()):
        return None
    return min(values.values())


def rows_met(item, iip3_dbm):
    from blocks.uwb_lna import search

    return {"gain": item["gain_min_db"] >= search.GAIN_LEAST_DB, "nf": item["nf_max_db"] <= search.NF_MOST_DB,
            "iip3": iip3_dbm is not None and iip3_dbm >= IIP3_LEAST_DBM}


def least_budget(results, row):
    """The least budget whose candidates meet a row, or None when none does."""
    met = [budget for budget, found in results.items() if any(entry["met"][row] for entry in found["entries"])]
    return min(met) if met else None


def best_of(entries, figure, greatest=True):
    values = [entry[figure] for entry in entries if entry[figure] is not None]
    if not values:
        return None
    return max(values) if greatest else min(values)


def study(budgets, count, seed, jobs, start=None):
    sys.path.insert(0, str(ROOT))
    from blocks.uwb_lna import search

    results = {}
    for budget in budgets:
        candidates, _ = search.search(count, seed, jobs, budget, start)
        kept = sorted((item for item in candidates if not item["failures"]),
                      key=lambda item: (-item["gain_min_db"], item["index"]))
        entries = []
        for item in kept[:TOP]:
            iip3_dbm = least_iip3(iip3_points(item["choice"], jobs))
            entries.append({"index": item["index"], "gain_min_db": item["gain_min_db"], "nf_max_db": item["nf_max_db"],
                            "power_code7_mw": item["power_code7_mw"], "iip3_dbm": iip3_dbm,
                            "met": rows_met(item, iip3_dbm)})
        # the NF row can be met by a candidate outside the gain's top, so every kept candidate is read for it
        nf_best = min((item["nf_max_db"] for item in kept), default=None)
        results[budget] = {"kept": len(kept), "entries": entries, "nf_best_db": nf_best,
                           "nf_met": nf_best is not None and nf_best <= search.NF_MOST_DB}
    return results


def table(results):
    lines = ["| budget mW | kept | best least gain dB | least worst NF dB (any kept) | best least IIP3 dBm (top "
             f"{TOP} by gain) |", "|---:|---:|---:|---:|---:|"]
    for budget, found in results.items():
        gain = best_of(found["entries"], "gain_min_db")
        iip3_dbm = best_of(found["entries"], "iip3_dbm")
        cell = lambda value, form: "none kept" if value is None else form.format(value)
        lines.append(f"| {budget:g} | {found['kept']} | {cell(gain, '{:.2f}')} | {cell(found['nf_best_db'], '{:.2f}')} "
                     f"| {'no value' if iip3_dbm is None else f'{iip3_dbm:.1f}'} |")
    return "\n".join(lines)


def summary(results):
    lines = []
    for row in ("gain", "nf", "iip3"):
        if row == "nf":
            met = [budget for budget, found in results.items() if found["nf_met"]]
            budget = min(met) if met else None
        else:
            budget = least_budget(results, row)
        most = max(results)
        lines.append(f"{row}: " + (f"met from {budget:g} mW" if budget is not None else f"not met up to {most:g} mW"))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="least supply power at which the search meets each row")
    parser.add_argument("--count", type=int, default=COUNT)
    parser.add_argument("--seed", type=int, default=29)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--budgets", type=float, nargs="+", default=list(BUDGETS_MW))
    parser.add_argument("--start", default=str(ROOT / "blocks" / "uwb_lna" / "search_start.json"))
    args = parser.parse_args(argv)
    if any(not math.isfinite(value) or value <= 0 for value in args.budgets):
        parser.error("every budget must be a positive number of mW")
    sys.path.insert(0, str(ROOT))
    from blocks.uwb_lna import sizing

    results = study(sorted(args.budgets), args.count, args.seed, args.jobs, sizing.load_choice(args.start))
    print(table(results))
    for line in summary(results):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
