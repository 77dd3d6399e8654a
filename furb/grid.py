import argparse

# PARAMETER SETS
MOS = [
    # kind, w, l, nf, ring
    ("nmos", 0.3, 0.13, 1, 0.5),
    ("nmos", 2.0, 0.13, 4, 0.5),
    ("nmos", 4.0, 0.13, 8, 0.5),
    ("nmos", 40.0, 0.13, 16, 1.0),
    ("nmos", 5.0, 1.0, 2, 0.5),
    ("nmos", 10.0, 2.0, 4, 1.0),
    ("nmos", 0.6, 0.13, 2, 1.0),
    ("pmos", 0.3, 0.13, 1, 0.5),
    ("pmos", 2.0, 0.13, 4, 0.5),
    ("pmos", 8.0, 0.13, 8, 0.5),
    ("pmos", 32.0, 0.13, 16, 1.0),
    ("pmos", 5.0, 1.0, 2, 0.5),
    ("pmos", 10.0, 2.0, 4, 1.0),
    ("pmos", 0.6, 0.13, 2, 1.0),
]

MIRRORS = [
    # kind, w, l, nf, ratios, rows, ring
    ("nmos", 4.0, 4.0, 4, [1, 1], 1, 0.5),
    ("nmos", 4.0, 4.0, 2, [1, 4], 1, 0.5),
    ("nmos", 4.0, 4.0, 2, [1, 2, 4], 1, 0.5),
    ("nmos", 8.0, 4.0, 4, [1, 2, 4], 2, 1.0),
    ("pmos", 4.0, 4.0, 4, [1, 1], 1, 0.5),
]

PAIRS = [
    # kind, w, l, nf, ring
    ("nmos", 8.0, 0.13, 4, 0.5),
    ("pmos", 4.0, 1.0, 2, 1.0),
]


def tag(value, nano=False):
    """0.13 as 130n with nano set, 0.5 as 0u5, 4.0 as 4u."""
    if nano and value < 1:
        return f"{round(value * 1000)}n"
    whole, _, fraction = f"{value:.3f}".rstrip("0").rstrip(".").partition(".")
    return f"{whole}u{fraction}"


RESISTORS = [
    # kind, w, l, units, connect, dummies
    ("rppd", 1.0, 2.0, 1, "series", False),
    ("rppd", 1.0, 10.0, 4, "series", True),
    ("rppd", 1.0, 4.0, 3, "parallel", True),
    ("rppd", 1.0, 2.0, 2, "separate", False),
    ("rsil", 2.0, 100.0, 1, "series", False),
    ("rsil", 2.0, 100.0, 3, "series", True),
]

CAPACITORS = [
    # w, l, cols, rows, joined
    (10.0, 10.0, 1, 1, True),
    (18.0, 18.0, 2, 2, True),
    (7.0, 7.0, 2, 1, False),
]


GUARD_RINGS = [
    # kind, inner_w, inner_h, ring
    ("p+", 20.0, 20.0, 1.0),
    ("p+", 100.0, 60.0, 2.0),
    ("nwell", 20.0, 20.0, 1.0),
    ("nwell", 50.0, 30.0, 2.0),
]

PADS = [
    # size, shield
    (60.0, "Metal1"),
    (80.0, "Metal2"),
]


INDUCTORS = [
    # kind, w, s, d, turns
    ("inductor2", 8.0, 2.1, 60.0, 1),
    ("inductor2", 5.0, 2.1, 60.0, 2),
    ("inductor2", 8.0, 2.1, 150.0, 2),
    ("inductor2", 4.0, 2.1, 72.0, 4),
    ("inductor2", 2.0, 2.1, 60.0, 5),
    # the coils of the uwb_lna block: Ls, the gate coil Lg, L1 and Ld (one coil), and the output coil
    ("inductor2", 2.4, 2.1, 63.0, 4),
    ("inductor2", 5.0, 2.1, 131.0, 2),
    ("inductor2", 2.0, 2.1, 54.0, 6),
    ("inductor2", 3.0, 2.1, 135.0, 2),
]


def mos_name(kind, w, l, nf, ring):
    return f"{kind}_w{tag(w)}_l{tag(l, nano=True)}_nf{nf}_r{tag(ring)}"


def mirror_name(kind, w, l, nf, ratios, rows, ring):
    return (f"mirror_{kind}_w{tag(w)}_l{tag(l, nano=True)}_nf{nf}_{'x'.join(map(str, ratios))}"
            f"_row{rows}_r{tag(ring)}")


def pair_name(kind, w, l, nf, ring):
    return f"pair_{kind}_w{tag(w)}_l{tag(l, nano=True)}_nf{nf}_r{tag(ring)}"


def resistor_name(kind, w, l, units, connect, dummies):
    return f"{kind}_w{tag(w)}_l{tag(l)}_n{units}_{connect[:3]}" + ("_dum" if dummies else "")


def capacitor_name(w, l, cols, rows, joined):
    return f"cmim_w{tag(w)}_l{tag(l)}_{cols}x{rows}_" + ("join" if joined else "apart")


def guard_ring_name(kind, inner_w, inner_h, ring):
    return f"guard_{'p' if kind == 'p+' else 'nwell'}_{tag(inner_w)}x{tag(inner_h)}_r{tag(ring)}"


def pad_name(size, shield):
    return f"rf_pad_s{tag(size)}_{'m1' if shield == 'Metal1' else 'm2'}"


def inductor_name(kind, w, s, d, turns):
    return f"ind{kind[-1]}_w{tag(w)}_s{tag(s)}_d{tag(d)}_n{turns}"


def cells():
    """(cell name, primitive, parameters) for every grid cell."""
    entries = []
    for kind, w, l, nf, ring in MOS:
        entries.append((mos_name(kind, w, l, nf, ring), f"mos.{kind}",
                        {"w": w, "l": l, "nf": nf, "ring": ring}))
    for kind, w, l, nf, ratios, rows, ring in MIRRORS:
        entries.append((mirror_name(kind, w, l, nf, ratios, rows, ring), "mirror.mirror",
                        {"w": w, "l": l, "nf": nf, "ratios": ratios, "rows": rows, "ring": ring, "kind": kind}))
    for kind, w, l, nf, ring in PAIRS:
        entries.append((pair_name(kind, w, l, nf, ring), "pair.pair",
                        {"w": w, "l": l, "nf": nf, "ring": ring, "kind": kind}))
    for kind, w, l, units, connect, dummies in RESISTORS:
        entries.append((resistor_name(kind, w, l, units, connect, dummies), f"resistor.{kind}_array",
                        {"w": w, "l": l, "units": units, "connect": connect, "dummies": dummies}))
    for w, l, cols, rows, joined in CAPACITORS:
        entries.append((capacitor_name(w, l, cols, rows, joined), "capacitor.cmim_array",
                        {"w": w, "l": l, "cols": cols, "rows": rows, "joined": joined}))
    for kind, inner_w, inner_h, ring in GUARD_RINGS:
        entries.append((guard_ring_name(kind, inner_w, inner_h, ring), "guard_ring.guard_ring",
                        {"inner_w": inner_w, "inner_h": inner_h, "ring": ring, "kind": kind}))
    for size, shield in PADS:
        entries.append((pad_name(size, shield), "pad.rf_pad", {"size": size, "shield": shield}))
    for kind, w, s, d, turns in INDUCTORS:
        entries.append((inductor_name(kind, w, s, d, turns), "inductor.inductor",
                        {"w": w, "s": s, "d": d, "turns": turns, "kind": kind}))
    return entries


def of_primitive(primitive):
    return [(name, parameters) for name, each, parameters in cells() if each == primitive]


def names():
    return [name for name, _, _ in cells()]


def find(name):
    for entry in cells():
        if entry[0] == name:
            return entry
    raise KeyError(f"cell {name} is not in the grid")


def main():
    parser = argparse.ArgumentParser(description="list the primitive grid")
    parser.add_argument("--make", action="store_true", help="print a make variable")
    args = parser.parse_args()
    if args.make:
        print("CELLS := " + " ".join(names()))
        print("INDUCTORS := " + " ".join(name for name, _ in of_primitive("inductor.inductor")))
    else:
        print("\n".join(names()))


if __name__ == "__main__":
    main()
