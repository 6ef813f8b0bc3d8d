#!/usr/bin/env python3
"""Draw an xschem schematic from a leaf cell's device list (cells/NAME.net).

Every device is placed on a grid with a net label on each pin, so the
schematic netlists back to the same circuit. The reason beside each device
is placed as a text next to its symbol.
"""
import re
import sys
from pathlib import Path

# symbol, pin names in SPICE order, pin offsets from the symbol origin
SYMBOLS = {
    "npn13g2": ("sg13g2_pr/npn13G2.sym", [(20, -30), (-20, 0), (20, 30), (20, 0)]),
    "sg13_hv_nmos": ("sg13g2_pr/sg13_hv_nmos.sym", [(20, -30), (-20, 0), (20, 30), (20, 0)]),
    "sg13_lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym", [(20, -30), (-20, 0), (20, 30), (20, 0)]),
    "sg13_hv_pmos": ("sg13g2_pr/sg13_hv_pmos.sym", [(20, 30), (-20, 0), (20, -30), (20, 0)]),
    "sg13_lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym", [(20, 30), (-20, 0), (20, -30), (20, 0)]),
    "rsil": ("sg13g2_pr/rsil.sym", [(0, -30), (0, 30)]),
    "rppd": ("sg13g2_pr/rppd.sym", [(0, -30), (0, 30)]),
    "rhigh": ("sg13g2_pr/rhigh.sym", [(0, -30), (0, 30)]),
    "cap_cmim": ("sg13g2_pr/cap_cmim.sym", [(0, -30), (0, 30)]),
    "cparasitic": ("sg13g2_pr/cap_cpara.sym", [(0, -30), (0, 30)]),
}
RESISTORS = {"rsil", "rppd", "rhigh"}
COLUMNS = 6
PITCH_X, PITCH_Y = 420, 260


class NetError(ValueError):
    pass


def parse(text, source="net"):
    """(name, ports, [(instance, nodes, model, {param: value}, reason)]) of a .net file."""
    lines, name, ports, devices = [], None, None, []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for number, line in enumerate(lines, 1):
        body, _, reason = line.partition(";")
        words = body.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if name is not None:
                raise NetError(f"{source}:{number}: a second .subckt")
            name, ports = words[1], words[2:]
        elif words[0].lower() == ".ends":
            break
        elif name is None:
            raise NetError(f"{source}:{number}: device before .subckt")
        else:
            positional = [word for word in words if "=" not in word]
            params = dict(word.split("=", 1) for word in words if "=" in word)
            model = positional[-1].lower()
            if model not in SYMBOLS:
                raise NetError(f"{source}:{number}: unknown device model {positional[-1]}")
            nodes = positional[1:-1]
            wanted = len(SYMBOLS[model][1]) + (model in RESISTORS)
            if len(nodes) != wanted:
                raise NetError(f"{source}:{number}: {positional[0]} has {len(nodes)} nodes, {model} takes {wanted}")
            if not reason.strip():
                raise NetError(f"{source}:{number}: {positional[0]} has no reason for its size")
            devices.append((positional[0], nodes, positional[-1], params, reason.strip()))
    if name is None:
        raise NetError(f"{source}: no .subckt")
    if not devices:
        raise NetError(f"{source}: no devices")
    return name, ports, devices


def attributes(instance, model, params, body):
    key = model.lower()
    base = instance[1:] if instance[0] in "Xx" else instance
    fields = [f"name={base}", f"model={model}", "spiceprefix=X"]
    if key == "npn13g2":
        fields.append(f"Nx={params.get('Nx', params.get('nx', '1'))}")
    elif key in RESISTORS:
        fields += [f"w={params['w']}", f"l={params['l']}", f"m={params.get('m', '1')}", f"b={params.get('b', '0')}", f"body={body}"]
    elif key.startswith("sg13_"):
        fields += [f"w={params['w']}", f"l={params['l']}", f"ng={params.get('ng', '1')}", f"m={params.get('m', '1')}"]
    elif key == "cap_cmim":
        fields += [f"w={params['w']}", f"l={params['l']}", f"m={params.get('m', '1')}"]
    elif key == "cparasitic":
        fields.append(f"C={params.get('c', params.get('C'))}")
    known = {"npn13g2": {"nx"}, "cparasitic": {"c"}}.get(key, {"w", "l", "m", "b", "ng"})
    extra = sorted(set(map(str.lower, params)) - known)
    if extra:
        raise NetError(f"{instance}: parameters the symbol cannot carry: {', '.join(extra)}")
    return " ".join(fields)


def draw(text, source="net"):
    name, ports, devices = parse(text, source)
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append(f"T {{{name}: drawn by scripts/draw_schematic.py from cells/{name}.net}} 0 -200 0 0 0.4 0.4 {{}}")
    for index, port in enumerate(ports):
        out.append(f"C {{iopin.sym}} {-200} {index * 40} 0 0 {{name=p{index + 1} lab={port}}}")
    for index, (instance, nodes, model, params, reason) in enumerate(devices):
        x, y = (index % COLUMNS) * PITCH_X, (index // COLUMNS) * PITCH_Y
        symbol, offsets = SYMBOLS[model.lower()]
        body = nodes[-1] if model.lower() in RESISTORS else None
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes(instance, model, params, body)}}}")
        for number, ((dx, dy), node) in enumerate(zip(offsets, nodes)):
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {0 if dx >= 0 else 1} "
                       f"{{name=l{index + 1}_{number} sig_type=std_logic lab={node}}}")
        safe = re.sub(r"[{}\\]", "", reason)
        out.append(f"T {{{safe}}} {x + 40} {y + 45} 0 0 0.2 0.2 {{}}")
    return name, "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: draw_schematic.py CELL.net CELL.sch")
    source = Path(argv[1])
    name, text = draw(source.read_text(), str(source))
    if name != source.stem:
        sys.exit(f"{source}: the subcircuit is {name}, the file is {source.stem}")
    Path(argv[2]).write_text(text)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except NetError as error:
        sys.exit(str(error))
