import ast
import operator
import re
from collections import namedtuple

from furb.kit import KitError, _read_text

SYMBOLS = "libs.tech/xschem/sg13g2_pr"

# FURB MODEL TO THE KIT'S LVS FORM
# pins lists the Device's nets in the order of the symbol's @pinlist; a poly resistor's last net is its body
Form = namedtuple("Form", "prefix device pins parameters")

FORMS = {
    "sg13_lv_nmos": Form("M", "sg13_lv_nmos", (0, 1, 2, 3), ("w", "l", "ng")),      # sg13_lv_nmos.sym
    "sg13_lv_pmos": Form("M", "sg13_lv_pmos", (0, 1, 2, 3), ("w", "l", "ng")),      # sg13_lv_pmos.sym
    "rppd": Form("R", "rppd", (0, 1, 2), ("w", "l", "b")),                          # rppd.sym
    "rsil": Form("R", "rsil", (0, 1, 2), ("w", "l", "b")),                          # rsil.sym
    "cap_cmim": Form("C", "cap_cmim", (0, 1), ("w", "l")),                          # cap_cmim.sym
    "inductor2": Form("L", "inductor", (0, 1, 2), ("w", "s", "d", "nr_r")),         # inductor.sym
    "inductor3": Form("L", "inductor3", (0, 2, 1, 3), ("w", "s", "d", "nr_r")),     # inductor3.sym, LA LC LB B
}

LENGTHS = ("w", "l", "s", "d")
UNIT = {"": 1.0, "u": 1e-6, "n": 1e-9}


def length_m(device, key):
    text = str(device.params[key])
    match = re.fullmatch(r"([0-9.]+(?:[eE][-+]?\d+)?)([un]?)", text)
    if not match:
        raise ValueError(f"device {device.name}: {key}={text} is no length")
    return float(match.group(1)) * UNIT[match.group(2)]


def checked_params(device, form):
    if "m" in device.params:
        raise ValueError(f"device {device.name} carries m=, which FURB never writes")
    given, wanted = set(device.params), set(form.parameters)
    if given != wanted:
        missing = ", ".join(sorted(wanted - given)) or "none"
        extra = ", ".join(sorted(given - wanted)) or "none"
        raise ValueError(f"device {device.name} ({device.model}) takes {', '.join(form.parameters)} in the kit's "
                         f"LVS form; missing {missing}, unknown {extra}")
    for key in form.parameters:
        if key in LENGTHS:
            length_m(device, key)
    # every lvs_format ends in m=@m, and FURB draws no multiplier
    return " ".join(f"{key}={device.params[key]}" for key in form.parameters) + " m=1"


# RESISTANCE AS THE SYMBOL STATES IT
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


def _evaluate(node, source):
    if isinstance(node, ast.Expression):
        return _evaluate(node.body, source)
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_evaluate(node.left, source), _evaluate(node.right, source))
    if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_evaluate(node.operand, source))
    raise KitError(f"value expression of {source} holds more than arithmetic")


def resistance(kit, device):
    """The ohms the symbol's value expression gives for the device, as xschem fills @value."""
    path = kit.root / SYMBOLS / f"{FORMS[device.model].device}.sym"
    match = re.search(r'^value=\\*"expr_eng\((.*)\)\\*"$', _read_text(path), re.MULTILINE)
    if not match:
        raise KitError(f"no value expression of expr_eng in {path}")
    sizes = {"w": length_m(device, "w"), "l": length_m(device, "l"), "b": float(device.params["b"]), "m": 1.0}
    expression = re.sub(r"@(\w+)", lambda found: repr(sizes[found.group(1)]) if found.group(1) in sizes
                        else found.group(0), match.group(1)).strip()
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError:
        raise KitError(f"value expression of {path} not understood: {match.group(1)}") from None
    ohms = _evaluate(tree, path)
    if 1e3 <= ohms < 1e6:
        return f"{ohms / 1e3:.5g}k"
    return f"{ohms:.5g}"


# LINES
def device_line(kit, device):
    form = FORMS.get(device.model)
    if form is None:
        raise ValueError(f"device {device.name} is a {device.model}, for which the LVS view has no form "
                         f"(it knows {', '.join(FORMS)})")
    if len(device.nets) != len(form.pins):
        raise ValueError(f"device {device.name} ({device.model}) has {len(device.nets)} nets, "
                         f"the kit's symbol {len(form.pins)}")
    params = checked_params(device, form)
    nets = [device.nets[index] for index in form.pins]
    name = form.prefix + device.name
    if form.prefix == "R":
        return (f"{name} {nets[0]} {nets[1]} {resistance(kit, device)} $SUB={nets[2]} $[{form.device}] "
                f"{params}")
    return f"{name} {' '.join(nets)} {form.device} {params}"


def shorted(device):
    """A resistor with every terminal on one net (an array's dummy)."""
    form = FORMS.get(device.model)
    return form is not None and form.prefix == "R" and len(set(device.nets)) == 1


def subcircuit(cell):
    lines = [f"* generated by furb/views/lvs.py from the devices of {cell.name}, in the kit's LVS form",
             f".subckt {cell.name} {' '.join(cell.port_names)}"]
    for device in cell.devices:
        # the kit's deck leaves such a resistor out of the layout's netlist, so the view leaves it out as well
        if shorted(device):
            lines.append(f"* {FORMS[device.model].prefix}{device.name}: {device.model} with every terminal on "
                         f"{device.nets[0]}, left out")
        else:
            lines.append(device_line(cell.kit, device))
    lines.append(f".ends {cell.name}")
    return "\n".join(lines) + "\n"
