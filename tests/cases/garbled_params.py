import json
from collections import namedtuple

# name, the garbling of params.json's text, the key path the message must name, and words of the expected form
Case = namedtuple("Case", "name garble key expected")


def _edited(change):
    def garble(text):
        record = json.loads(text)
        change(record)
        return json.dumps(record, indent=1) + "\n"
    return garble


def _parent(record, path):
    for step in path[:-1]:
        record = record[step]
    return record


def replaced(path, value):
    """The entry at path (keys and list indices) set to value."""
    return _edited(lambda record: _parent(record, path).__setitem__(path[-1], value))


def dropped(path):
    return _edited(lambda record: _parent(record, path).pop(path[-1]))


def renamed(path, name):
    """The key at path renamed, keeping its value."""
    def change(record):
        parent = _parent(record, path)
        parent[name] = parent.pop(path[-1])
    return _edited(change)


def truncated(text):
    """The first half of the file, as a write cut short leaves it."""
    return text[:len(text) // 2]


def repeated(text):
    """The pad's key written twice in sizes, which json.loads would take silently."""
    return text.replace('"pad": 60.0,', '"pad": 60.0,\n  "pad": 80.0,', 1)


CASES = [
    # cases of the issue
    Case("kind_rpdd", replaced(("sizes", "rb2", 0), "rpdd"), "sizes.rb2[0]", '"rppd" or "rsil"'),
    Case("kind_empty", replaced(("sizes", "r1", 0), ""), "sizes.r1[0]", '"rppd" or "rsil"'),
    Case("ring_misspelt", renamed(("sizes", "m1", "ring"), "rign"), "sizes.m1.rign", "w, l, nf, ring"),
    Case("sizes_missing", dropped(("sizes",)), "sizes", "an object"),
    Case("device_missing", dropped(("sizes", "mn2")), "sizes.mn2", "w, l, nf and optional ring"),
    Case("device_key_missing", dropped(("sizes", "m3", "nf")), "sizes.m3.nf", "an integer"),
    Case("truncated", truncated, "line", "JSON"),
    Case("width_string", replaced(("sizes", "m2", "w"), "50"), "sizes.m2.w", "a number"),
    Case("turns_float", replaced(("sizes", "ld", 3), 4.0), "sizes.ld[3]", "an integer"),
    # further garbling of the same kinds
    Case("top_key_unknown", replaced(("note",), "hand edit"), "note", "generated, sizes, points, supply_spread, samples, cannot_close"),
    Case("sizes_key_unknown", replaced(("sizes", "m5"), {"w": 1.0, "l": 0.13, "nf": 1}), "sizes.m5", "pad, m3_drain, ls, lg, l1"),
    Case("mirror_key_unknown", replaced(("sizes", "mirror", "kind"), "nmos"), "sizes.mirror.kind", "rows"),
    Case("legs_short", replaced(("sizes", "legs"), [8, 8, 10, 1, 2, 4]), "sizes.legs", "a list of 7"),
    Case("leg_zero", replaced(("sizes", "legs", 3), 0), "sizes.legs[3]", "a positive integer"),
    Case("coil_short", replaced(("sizes", "lo"), [4.4, 2.1, 87.3]), "sizes.lo", "[w, s, d, turns]"),
    Case("cap_rows_float", replaced(("sizes", "cx", 3), 4.5), "sizes.cx[3]", "an integer"),
    Case("units_string", replaced(("sizes", "rs", 3), "2"), "sizes.rs[3]", "an integer"),
    Case("pad_null", replaced(("sizes", "pad"), None), "sizes.pad", "a number"),
    Case("nf_bool", replaced(("sizes", "m6", "nf"), True), "sizes.m6.nf", "an integer"),
    Case("points_list", replaced(("points",), []), "points", "an object"),
    Case("pad_twice", repeated, "pad", "twice"),
]
