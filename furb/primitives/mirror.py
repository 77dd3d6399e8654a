import klayout.db as db

from furb.cell import Cell, Device
from furb.draw import Box, Canvas, nm
from furb.primitives.fingers import MODELS, FingerRow, Rules, check_device, draw_ring, load_kit
from furb.primitives.params import check_count, check_name, check_outline, check_unknown

# stated bounds, well over the grid's largest mirror (three devices, seven units)
MAX_DEVICES = 8
MAX_UNITS = 64


def mirror(name, w, l, nf, ratios, rows=1, ring=0.5, kind="nmos", kit="ihp-sg13g2", **unknown):
    """Common-centroid mirror: device k has ratios[k] units of w, l and nf fingers, all on one gate."""
    check_unknown(unknown, mirror)
    check_name(name)
    kit = load_kit(kit)
    w, l, nf, ring, finger = check_device(kit, kind, w, l, nf, ring)
    ratios = _check_ratios(ratios)
    rows = check_count("rows", rows, 1, 2)
    slot, sequences = placement(ratios, nf, rows)

    cell = Cell(kit, name, {"kind": kind, "w": w, "l": l, "nf": nf, "ratios": ratios, "rows": rows,
                            "ring": ring})
    rules = Rules(kit)
    devices = [f"D{index}" for index in range(len(ratios))]
    gates = {device: "G" for device in devices}
    built = []
    for number, sequence in enumerate(sequences):
        canvas = cell.canvas if number == 0 else Canvas(kit, f"{name}_row{number}")
        slots = [(None, slot)] + [(devices[index], slot) for index in sequence] + [(None, slot)]
        # bias currents only, so the source bar stays at its narrowest
        built.append(FingerRow(canvas, rules, kind, nm(finger), nm(l), slots, gates, drains="stacked",
                               devices=devices, bar_per_activ=0))
    first = built[0]
    if rows == 2:
        _join_rows(cell.canvas, rules, first, built[1])
    sides = draw_ring(cell.canvas, rules, kind, nm(ring))

    for device in devices:
        cell.add_port(device, *first.drain_bars[device])
    cell.add_port("G", "Metal1", first.straps["G"][0])
    cell.add_port("S", "Metal2", first.source_bar)
    cell.add_port("B", "Metal1", sides[0])

    model = MODELS[kind]
    for index, ratio in enumerate(ratios):
        cell.add_device(Device(f"M{index}", model, [f"D{index}", "G", "S", "B"],
                               {"w": f"{w * ratio:g}u", "l": f"{l:g}u", "ng": nf * ratio}))
    dummy = 2 * rows
    cell.add_device(Device("MD", model, ["S", "S", "S", "B"],
                           {"w": f"{finger * slot * dummy:g}u", "l": f"{l:g}u", "ng": slot * dummy}))
    return check_outline(cell)


def _check_ratios(ratios):
    if not isinstance(ratios, (list, tuple)) or isinstance(ratios, str):
        raise ValueError(f"ratios must be a list of unit counts, not {type(ratios).__name__} {ratios!r}")
    if not 2 <= len(ratios) <= MAX_DEVICES:
        raise ValueError(f"ratios needs 2 to {MAX_DEVICES} devices, not {len(ratios)}")
    for ratio in ratios:
        check_count("ratio", ratio, 1, MAX_UNITS)
    if sum(ratios) > MAX_UNITS:
        raise ValueError(f"ratios {list(ratios)} hold {sum(ratios)} units, over {MAX_UNITS}")
    return list(ratios)


def placement(ratios, nf, rows):
    """Slot finger count and, per row, the device index of every slot.

    A unit is split into two half-unit slots where nf is a multiple of 4, so that any ratio fits one row.
    One row is a palindrome; two rows are point-symmetric, the second the first reversed.
    """
    if nf % 2:
        raise ValueError(f"nf = {nf} is odd: every unit must begin and end on a source column to share the "
                         "diffusion with its neighbours")
    split = 2 if nf % 4 == 0 else 1
    counts = [ratio * split for ratio in ratios]
    names = [f"D{index}" for index in range(len(ratios))]
    if rows == 1:
        odd = [index for index, count in enumerate(counts) if count % 2]
        if len(odd) > 1:
            raise ValueError(f"ratios {ratios} with nf = {nf} leave {', '.join(names[i] for i in odd)} with an odd "
                             "number of slots, so no order in one row puts every centroid on the centre "
                             "(use nf a multiple of 4 or two rows)")
        return nf // split, [_palindrome(counts)]
    uneven = [names[index] for index, count in enumerate(counts) if count % 2]
    if uneven:
        raise ValueError(f"ratios {ratios} with nf = {nf} leave {', '.join(uneven)} with an odd number of slots; "
                         "two rows need an even number for every device (use nf a multiple of 4)")
    pairs = [count // 2 for count in counts]
    odd = [index for index, count in enumerate(pairs) if count % 2]
    first = _palindrome(pairs) if len(odd) <= 1 else _spread(pairs)
    return nf // split, [first, list(reversed(first))]


def _palindrome(counts):
    odd = [index for index, count in enumerate(counts) if count % 2]
    left = _spread([count // 2 for count in counts])
    return list(reversed(left)) + odd + left


def _spread(counts):
    """Every device spread evenly along the sequence."""
    total = sum(counts)
    placed = [0] * len(counts)
    order = []
    for position in range(total):
        want = [count * (position + 1) / total - placed[index] for index, count in enumerate(counts)]
        index = max(range(len(counts)), key=lambda each: (want[each], -each))
        placed[index] += 1
        order.append(index)
    return order


def _join_rows(canvas, r, first, second):
    """Place the second row point-mirrored above the first and join S, G and every drain."""
    grid = r.grid
    gap = 2 * r.mn_space
    offset = first.top + gap + second.top
    flip = db.Trans(db.Trans.M0, 0, offset)
    for (layer, purpose), boxes in second.canvas.boxes.items():
        for box in boxes:
            moved = flip * box.to_db()
            canvas.box(layer, Box(moved.left, moved.bottom, moved.right, moved.top), purpose)

    def flipped(box):
        return Box(box.left, offset - box.top, box.right, offset - box.bottom)

    # SOURCE RISER ON METAL2
    lower, upper = first.source_bar, flipped(second.source_bar)
    width = r.mn_wide - grid
    left = min(lower.left, upper.left)
    canvas.box("Metal2", Box(left - width, lower.bottom, left, upper.top))
    canvas.box("Metal2", Box(left - width, lower.bottom, lower.left, lower.top))
    canvas.box("Metal2", Box(left - width, upper.bottom, upper.left, upper.top))

    # GATE STACK FROM METAL1 TO METAL4 ON A SHARED SOURCE COLUMN
    slot = first.slots[0][1]
    x = first.centers[2 * slot]
    pad_width, pad_height = first.landing()
    low_strap = first.straps["G"][0]
    high_strap = flipped(second.straps["G"][0])
    ends = []
    for strap in (low_strap, high_strap):
        y = (strap.bottom + strap.top) // 2
        ends.append(y)
        _via(canvas, "Via1", x, y, r.via1)
        _via(canvas, "Via2", x, y, r.vian)
        _via(canvas, "Via3", x, y, r.vian)
        for metal in ("Metal2", "Metal3"):
            canvas.box(metal, Box(x - pad_width // 2, y - pad_height // 2, x + pad_width // 2, y + pad_height // 2))
    reach = r.vian // 2 + r.mn_endcap_via_below
    canvas.box("Metal4", Box(x - pad_width // 2, ends[0] - reach, x + pad_width // 2, ends[1] + reach))

    # DRAIN RISERS ON METAL4 BESIDE THE ARRAY
    right = max(bar.right for _, bar in list(first.drain_bars.values()) + list(second.drain_bars.values()))
    pitch = pad_width + r.mn_space
    for order, device in enumerate(first.devices):
        x = right + r.mn_space + pad_width // 2 + order * pitch
        ends = []
        for bar in (first.drain_bars[device][1], flipped(second.drain_bars[device][1])):
            y = (bar.bottom + bar.top) // 2
            ends.append(y)
            canvas.box("Metal3", Box(bar.right - r.vian, bar.bottom, x + reach, bar.top))
            _via(canvas, "Via3", x, y, r.vian)
        canvas.box("Metal4", Box(x - pad_width // 2, min(ends) - reach, x + pad_width // 2, max(ends) + reach))


def _via(canvas, layer, x, y, size):
    canvas.box(layer, Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2))
