import argparse
import math
import sys
import tempfile
from pathlib import Path

from furb.models import lna_hand, reach

ROOT = Path(__file__).resolve().parents[2]
TONE = 6e9  # Hz, the IIP3 bench's tones sit at 5.95 and 6.05 GHz
TOP = 10.6e9  # Hz


def point(spice, corner, temp, sizes):
    """The hand bounds at one point, from the block's operating point there."""
    sys.path.insert(0, str(ROOT))
    from blocks.uwb_lna.sizing import operating_point

    _, devices = operating_point(spice, corner, temp)
    m1, m3 = devices["m1"], devices["m3"]
    excess, floor_db = reach.common_gate_floor(m1, temp)
    gain = abs(math.prod(lna_hand.stage_gains(devices, sizes, TONE, temp)))
    return {
        "gm1_gmb1_ms": (m1["gm"] + m1["gmb"]) * 1e3,
        "gamma_alpha": reach.gamma_over_alpha(m1, temp),
        "m1_f_minus_1": excess,
        "nf_floor_db": floor_db,
        "i3_ma": m3["ids"] * 1e3,
        "gain_6g_db": 20 * math.log10(gain),
        "iip3_bound_dbm": reach.follower_iip3_dbm(m3["ids"], TONE, lna_hand.LOAD_F, gain),
        "follower_10g6_db": 20 * math.log10(reach.follower_gain(m3["gm"], TOP, lna_hand.LOAD_F)),
    }


COLUMNS = (("gm1_gmb1_ms", "gm1 + gmb1 (mS)", "{:.2f}"), ("gamma_alpha", "gamma/alpha", "{:.3f}"),
           ("m1_f_minus_1", "M1's F - 1", "{:.3f}"), ("nf_floor_db", "NF floor (dB)", "{:.2f}"),
           ("i3_ma", "I3 (mA)", "{:.3f}"), ("gain_6g_db", "gain 6 GHz (dB)", "{:.2f}"),
           ("iip3_bound_dbm", "IIP3 bound (dBm)", "{:.1f}"), ("follower_10g6_db", "M3 into 150 fF alone, 10.6 GHz (dB)", "{:.2f}"))


def table(rows):
    lines = ["| Point | " + " | ".join(title for _, title, _ in COLUMNS) + " |",
             "|---|" + "---:|" * len(COLUMNS)]
    for name, values in rows.items():
        lines.append(f"| {name} | " + " | ".join(form.format(values[key]) for key, _, form in COLUMNS) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="hand bounds of gain, NF and IIP3 at the nine points")
    parser.add_argument("--params", default=str(ROOT / "blocks" / "uwb_lna" / "params.json"))
    args = parser.parse_args(argv)
    sys.path.insert(0, str(ROOT))
    from blocks.uwb_lna.design import build, load_params
    from blocks.uwb_lna.sizing import CORNERS, TEMPS

    sizes = load_params(args.params)["sizes"]
    rows = {}
    with tempfile.TemporaryDirectory() as folder:
        spice = Path(folder) / "uwb_lna.spice"
        spice.write_text(build(sizes).spice())
        for corner in CORNERS:
            for temp in TEMPS:
                rows[f"{corner} {temp}"] = point(spice, corner, temp, sizes)
    print(table(rows))


if __name__ == "__main__":
    main()
