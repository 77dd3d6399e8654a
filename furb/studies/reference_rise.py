import argparse

from furb.measure import ngspice

# SIZES
# n-side unit of each reference, and the 1:4 device with the rppd under its source
SIZES = {
    "strong": ("w=2u l=1u ng=1", "w=8u l=1u ng=1"),
    "weak": ("w=40u l=1u ng=4", "w=160u l=1u ng=16"),
}
POINTS = [("tt", "mos_tt", "res_typ", 27), ("tt", "mos_tt", "res_typ", 125), ("ff", "mos_ff", "res_bcs", -40),
          ("ff", "mos_ff", "res_bcs", 125), ("ss", "mos_ss", "res_wcs", 125)]


def deck(inversion, temp):
    unit, wide = SIZES[inversion]
    return [
        "constant-gm reference with an rppd, 1:4 n-side, 1:1 p mirror",
        f".temp {temp}",
        "Vdd vdd 0 1.2",
        "XMp1 n1 n2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1",
        "XMp2 n2 n2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1",
        f"XMn1 n1 n1 0 0 sg13_lv_nmos {unit}",
        f"XMn2 n2 n1 s2 0 sg13_lv_nmos {wide}",
        "XR1 s2 0 0 rppd w=1u l=10u m=1 b=0",
        # the conducting state, which a start-up branch would give
        ".nodeset v(n1)=0.5 v(n2)=0.7",
        ".control", "set num_threads=1", "op",
        "let iref = -i(vdd) / 2 * 1e6", 'echo "iref_ua = $&iref"',
        ".endc", ".end",
    ]


def current_ua(inversion, mos, res, temp):
    return ngspice.require(ngspice.figures(ngspice.run(deck(inversion, temp), {"mos": mos, "res": res})), "iref_ua")


def main():
    argparse.ArgumentParser(description="the reference current over corners, against tt 27 degC").parse_args()
    print("| inversion | corner | temp (degC) | current (uA) | over tt 27 degC |")
    print("|---|---|---:|---:|---:|")
    for inversion in SIZES:
        base = current_ua(inversion, "mos_tt", "res_typ", 27)
        for corner, mos, res, temp in POINTS:
            value = current_ua(inversion, mos, res, temp)
            print(f"| {inversion} | {corner} | {temp} | {value:.1f} | {value / base:.3f} |")


if __name__ == "__main__":
    main()
