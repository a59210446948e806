#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# area.py  Device area of the slice's blocks from their netlists
# ----------------------------------------------------------------------------

import argparse
import ast
import operator
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST_FOLDERS = [ROOT / "blocks", ROOT / "slice"]
TOP = "rx_slice"

# Diffusion strip beside each gate finger, as the netlists draw ad and as.
STRIP_UM = 0.29

# Schematic device area to block area, the plan's allowance for wiring and spacing
LAYOUT_FACTOR = 2.5

MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8")
RESISTOR = ("sky130_fd_pr__res_high_po",)
CAPACITOR = ("sky130_fd_pr__cap_mim_m3_1",)
DIODE = ("sky130_fd_pr__diode_pw2nd_05v5", "sky130_fd_pr__diode_pd2nw_05v5")


class AreaError(RuntimeError):
    pass


# ---- Parameter values --------------------------------------------------------

OPERATORS = {
    ast.Add: operator.add,
    ast.Sub: operator.sub,
    ast.Mult: operator.mul,
    ast.Div: operator.truediv,
    ast.USub: operator.neg,
    ast.UAdd: operator.pos,
}

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    lowered = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k"):
        if lowered.endswith(suffix):
            try:
                return float(lowered[: -len(suffix)]) * SUFFIX[suffix]
            except ValueError:
                break
    return float(lowered)


def evaluate(text, params):
    """Value of a parameter, plain or in braces, from the enclosing parameters."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        expression = text[1:-1]
    else:
        try:
            return number(text)
        except ValueError:
            expression = text
    try:
        tree = ast.parse(expression, mode="eval")
    except SyntaxError as error:
        raise AreaError(f"cannot read parameter '{text}'") from error

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in params:
                raise AreaError(f"parameter '{node.id}' is not defined")
            return params[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise AreaError(f"cannot read parameter '{text}'")

    return walk(tree)


# ---- Netlist reading ---------------------------------------------------------

def cards(text):
    """Cards of a netlist with continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.split(";")[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise AreaError("continuation line before the first card")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def split_fields(card):
    """Positional fields and name=value settings of a card."""
    fields, settings = [], {}
    for token in card.replace(" =", "=").replace("= ", "=").split():
        if "=" in token:
            name, value = token.split("=", 1)
            settings[name.lower()] = value
        else:
            fields.append(token)
    return fields, settings


def read_subcircuits(texts):
    """Subcircuits by lower-case name: default parameters and body cards."""
    subcircuits = {}
    for source, text in texts:
        current = None
        for card in cards(text):
            fields, settings = split_fields(card)
            keyword = fields[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise AreaError(f"{source}: .subckt {fields[1]} inside {current}")
                current = fields[1].lower()
                if current in subcircuits:
                    raise AreaError(f"{source}: subcircuit {fields[1]} is defined twice")
                defaults = {name: evaluate(value, {}) for name, value in settings.items()}
                subcircuits[current] = {"defaults": defaults, "body": []}
            elif keyword.startswith(".ends"):
                if current is None:
                    raise AreaError(f"{source}: .ends without .subckt")
                current = None
            elif current is not None:
                subcircuits[current]["body"].append(card)
        if current is not None:
            raise AreaError(f"{source}: subcircuit {current} has no .ends")
    return subcircuits


def project_subcircuits(folders=None):
    texts = []
    for folder in folders or NETLIST_FOLDERS:
        for path in sorted(Path(folder).glob("*.spice")):
            texts.append((path.name, path.read_text()))
    if not texts:
        raise AreaError("no netlist found")
    return read_subcircuits(texts)


# ---- Device areas ------------------------------------------------------------

def diffusion_um2(width, fingers):
    """Drain plus source strip area when a device gives no ad and as."""
    return (fingers + 1) * STRIP_UM * width / fingers


def device_um2(model, settings, params):
    """Drawn area of one kit device in um2, its multiplier included."""
    def value(name):
        if name not in settings:
            raise AreaError(f"{model} has no {name}")
        return evaluate(settings[name], params)

    multiplier = evaluate(settings["m"], params) if "m" in settings else 1.0
    if model in MOS:
        width, length = value("w"), value("l")
        fingers = int(round(evaluate(settings.get("nf", "1"), params)))
        if "ad" in settings and "as" in settings:
            diffusion = value("ad") + value("as")
        else:
            diffusion = diffusion_um2(width, fingers)
        area = width * length + diffusion
    elif model in RESISTOR or model in CAPACITOR:
        area = value("w") * value("l")
    elif model in DIODE:
        area = value("area")
    else:
        raise AreaError(f"unknown kit device {model}")
    if area <= 0 or multiplier <= 0:
        raise AreaError(f"{model} has no area")
    return area * multiplier


def cell_um2(name, subcircuits, params=None, stack=()):
    """Device area of a subcircuit in um2, through its own instances."""
    key = name.lower()
    if key not in subcircuits:
        raise AreaError(f"subcircuit {name} is not defined")
    if key in stack:
        raise AreaError(f"subcircuit {name} instantiates itself")
    scope = dict(subcircuits[key]["defaults"])
    scope.update(params or {})
    total = 0.0
    for card in subcircuits[key]["body"]:
        fields, settings = split_fields(card)
        if not fields[0].lower().startswith("x"):
            continue
        target = fields[-1]
        if target.lower().startswith("sky130_fd_pr__"):
            total += device_um2(target.lower(), settings, scope)
        else:
            child = {name: evaluate(value, scope) for name, value in settings.items()}
            total += cell_um2(target, subcircuits, child, stack + (key,))
    return total


def top_instances(subcircuits, top=TOP):
    """Cell of every instance in the top level, in order."""
    if top.lower() not in subcircuits:
        raise AreaError(f"subcircuit {top} is not defined")
    instances = []
    for card in subcircuits[top.lower()]["body"]:
        fields, _ = split_fields(card)
        if fields[0].lower().startswith("x"):
            instances.append((fields[0], fields[-1].lower()))
    if not instances:
        raise AreaError(f"{top} holds no instance")
    return instances


def block_areas(subcircuits, top=TOP):
    """Count and device area per instance of every cell in the top level."""
    blocks = {}
    for _, cell in top_instances(subcircuits, top):
        if cell not in blocks:
            blocks[cell] = {"count": 0, "device_um2": cell_um2(cell, subcircuits)}
        blocks[cell]["count"] += 1
    return blocks


# ---- Command line ------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="device area of the slice's blocks")
    parser.parse_args(argv)
    try:
        blocks = block_areas(project_subcircuits())
    except (AreaError, OSError) as failure:
        print(f"area: {failure}", file=sys.stderr)
        return 1

    print(f"{'cell':<14} {'count':>5} {'device um2':>12} {'all um2':>12}")
    total = 0.0
    for cell, block in blocks.items():
        all_um2 = block["count"] * block["device_um2"]
        total += all_um2
        print(f"{cell:<14} {block['count']:>5} {block['device_um2']:>12.1f} {all_um2:>12.1f}")
    print(f"{'total':<14} {'':>5} {'':>12} {total:>12.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
