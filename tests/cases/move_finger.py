import klayout.db as db


def move_gate_finger(cell, index, shift_nm):
    """Move the index-th poly finger over the diffusion sideways by shift_nm, straps left in place."""
    canvas = cell.canvas
    poly = canvas.top.shapes(canvas.index("GatPoly"))
    activ = db.Region(canvas.top.shapes(canvas.index("Activ")))
    fingers = sorted((shape for shape in poly.each() if not (db.Region(shape.box) & activ).is_empty()),
                     key=lambda shape: shape.box.left)
    if not 0 <= index < len(fingers):
        raise ValueError(f"no finger {index} among {len(fingers)}")
    shape = fingers[index]
    shape.box = shape.box.moved(shift_nm, 0)
    return cell


def drop_label(cell, text):
    """Remove the label text from every pin layer, leaving its metal in place."""
    canvas = cell.canvas
    for layer_index in canvas.layout.layer_indexes():
        shapes = canvas.top.shapes(layer_index)
        for shape in list(shapes.each(db.Shapes.STexts)):
            if shape.text_string == text:
                shapes.erase(shape)
    return cell
