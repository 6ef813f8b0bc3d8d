#!/usr/bin/env python3
"""SOA of every kit MOS and HBT at the whole steps of a DC sweep, against the kit's own limits."""
import os
import re
import sys
from pathlib import Path

import numpy as np

import waves
from waves import InputError

# The models compare the absolute terminal voltages, so the polarity of a device does not matter.
MOS_LIMITS = {"VGS_MAX": ("g", "s"), "VGD_MAX": ("g", "d"), "VGB_MAX": ("g", "b"),
              "VDS_MAX": ("d", "s"), "VDB_MAX": ("d", "b"), "VSB_MAX": ("s", "b")}
HBT_LIMITS = {"vbe_max": ("b", "e"), "vbc_max": ("b", "c"), "vce_max": ("c", "e")}

# class: pins, limits, model file, card (a MOS card, or the HBT subcircuit that holds its card)
CLASSES = {
    "sg13_lv_nmos": ("d g s b", MOS_LIMITS, "sg13g2_moslv_parm.lib", "sg13g2_lv_nmos_psp"),
    "sg13_lv_pmos": ("d g s b", MOS_LIMITS, "sg13g2_moslv_parm.lib", "sg13g2_lv_pmos_psp"),
    "sg13_hv_nmos": ("d g s b", MOS_LIMITS, "sg13g2_moshv_parm.lib", "sg13g2_hv_nmos_psp"),
    "sg13_hv_pmos": ("d g s b", MOS_LIMITS, "sg13g2_moshv_parm.lib", "sg13g2_hv_pmos_psp"),
    "npn13g2": ("c b e bn", HBT_LIMITS, "sg13g2_hbt_mod.lib", "npn13g2"),
    "npn13g2l": ("c b e bn", HBT_LIMITS, "sg13g2_hbt_mod.lib", "npn13g2l"),
    "npn13g2v": ("c b e bn", HBT_LIMITS, "sg13g2_hbt_mod.lib", "npn13g2v"),
}

# kit passives, whose model cards carry no SOA parameter
PASSIVES = {"rsil", "rppd", "rhigh", "rparasitic", "cap_cmim", "cap_rfcmim", "cparasitic"}

# sources and passives of the deck itself
PLAIN_ELEMENTS = set("rclvibefghk")
GROUND = {"0", "gnd"}


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set, so the kit's SOA limits cannot be read")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def card_parameters(lines, start, source):
    """name = value pairs of the .model card on lines[start] and its continuation lines."""
    parameters = {}
    for number in range(start, len(lines)):
        stripped = lines[number].strip()
        if stripped.startswith("*") or not stripped:
            continue
        if number > start and not stripped.startswith("+"):
            break
        for name, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", stripped):
            parameters[name.lower()] = value
    if not parameters:
        raise InputError(f"{source}: the card at line {start + 1} holds no parameters")
    return parameters


def class_limits(device_class, models):
    """The kit's SOA limits of one device class, the strictest where several cards serve it."""
    pins, limits, file_name, card = CLASSES[device_class]
    path = models / file_name
    try:
        # the kit's model files carry a few Latin-1 signs (um, degrees) in their comments
        lines = path.read_text(encoding="latin-1").splitlines()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    cards = []
    if limits is MOS_LIMITS:
        # the plain card, and the _rf card that serves devices with rfmode=1
        for number, line in enumerate(lines):
            words = line.lower().split()
            if len(words) > 1 and words[0] == ".model" and words[1] in (card, card + "_rf"):
                cards.append(card_parameters(lines, number, path))
    else:
        inside = False
        for number, line in enumerate(lines):
            words = line.lower().split()
            if words[:2] == [".subckt", card]:
                inside = True
            elif inside and words[:1] == [".ends"]:
                break
            elif inside and words[:1] == [".model"]:
                cards.append(card_parameters(lines, number, path))
    if not cards:
        raise InputError(f"{path}: no model card for {device_class}")

    found = {}
    for name in limits:
        values = []
        for parameters in cards:
            if name.lower() not in parameters:
                raise InputError(f"{path}: a card of {device_class} lacks {name}")
            try:
                values.append(float(parameters[name.lower()]))
            except ValueError:
                raise InputError(f"{path}: {name} of {device_class} is not a number") from None
        found[name] = min(values)
    return found


def logical_lines(path, kit, seen):
    """Lines of a netlist with its includes, continuations joined, comments and control blocks dropped."""
    if path in seen:
        raise InputError(f"{path} is included twice")
    seen.add(path)
    lines = []
    control = False
    for raw in waves.read_text(path).splitlines():
        line = re.split(r"\s;|^;|\s\$\s", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        lower = stripped.lower()
        if lower.startswith(".control"):
            control = True
        elif lower.startswith(".endc"):
            control = False
        elif control:
            continue
        elif stripped.startswith("+"):
            if not lines:
                raise InputError(f"{path}: a continuation line before any other")
            lines[-1] += " " + stripped[1:]
        elif lower.split()[0] in (".include", ".inc"):
            name = stripped.split(None, 1)[1].strip().strip("'\"")
            included = (path.parent / name).resolve()
            # the kit's model libraries define the devices and are not read as netlist
            if kit not in included.parents:
                lines.extend(logical_lines(included, kit, seen))
        else:
            lines.append(stripped)
    return lines


def read_netlist(path, models):
    """Subcircuits, top-level instances and global nodes of a deck."""
    kit = models.resolve().parents[2]
    subcircuits, top, global_nodes = {}, [], set()
    current = None
    for line in logical_lines(Path(path).resolve(), kit, set()):
        # values in quotes or braces may hold spaces, and only the names matter here
        words = re.sub(r"\s*=\s*", "=", line.lower())
        words = re.sub(r"=('[^']*'|\{[^}]*\}|\"[^\"]*\")", "=value", words).split()
        if words[0] == ".subckt":
            if current is not None:
                raise InputError(f"{path}: .subckt {words[1]} opens inside .subckt {current[0]}")
            pins = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = (words[1], pins, [])
        elif words[0] == ".ends":
            if current is None:
                raise InputError(f"{path}: .ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif words[0] == ".global":
            global_nodes.update(words[1:])
        elif words[0] == ".end":
            break
        elif words[0].startswith("."):
            continue
        else:
            (top if current is None else current[2]).append(words)
    if current is not None:
        raise InputError(f"{path}: .subckt {current[0]} is not closed")
    return subcircuits, top, global_nodes


def flatten(subcircuits, elements, prefix, nodes, global_nodes, devices, depth=0):
    """Append (instance, class, {pin: node}) for every kit MOS and HBT, with ngspice's node names."""
    if depth > 50:
        raise InputError(f"subcircuits nest deeper than 50 levels at {prefix}")

    def node(name):
        if name in GROUND:
            return "0"
        if name in global_nodes:
            return name
        return nodes.get(name, prefix + name)

    for words in elements:
        name = words[0]
        if name[0] in PLAIN_ELEMENTS:
            continue
        if name[0] != "x":
            raise InputError(f"{prefix + name}: an element of a kind with no known SOA limits")
        positional = [word for word in words if "=" not in word]
        if len(positional) < 3:
            raise InputError(f"{prefix + name}: an instance without nodes or subcircuit")
        model, connections = positional[-1], [node(word) for word in positional[1:-1]]

        if model in subcircuits:
            pins, body = subcircuits[model]
            if len(pins) != len(connections):
                raise InputError(f"{prefix + name}: {len(connections)} nodes for the {len(pins)} pins of {model}")
            flatten(subcircuits, body, prefix + name + ".", dict(zip(pins, connections)), global_nodes, devices,
                    depth + 1)
        elif model in CLASSES:
            pins = CLASSES[model][0].split()
            if len(pins) != len(connections):
                raise InputError(f"{prefix + name}: {len(connections)} nodes for the {len(pins)} pins of {model}")
            devices.append((prefix + name, model, dict(zip(pins, connections))))
        elif model not in PASSIVES:
            raise InputError(f"{prefix + name}: device class {model} is not known to the SOA check")
    return devices


def read_points(path, steps):
    """Node voltages at the whole steps of an ngspice wrdata table (wr_singlescale, wr_vecnames)."""
    names, data = waves.read_table(path, comments=False)
    names = [name.lower() for name in names]

    # The sweep goes in fractions of a step for convergence, and only the whole steps are solved codes.
    sweep = data[:, 0]
    whole = np.abs(sweep - np.round(sweep)) < 1e-3
    found = np.round(sweep[whole]).astype(int).tolist()
    if found != list(range(steps)):
        raise InputError(f"{path}: the whole steps of the sweep are not 0 to {steps - 1} in order")
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, index)
    return columns, data[whole]


def check(devices, limits, columns, data, source):
    """soa_warnings and the least margin of each class, with the worst device of each class."""
    def voltage(node):
        if node == "0":
            return np.zeros(len(data))
        if node not in columns:
            raise InputError(f"{source}: no voltage for node {node}")
        return data[:, columns[node]]

    warnings, worst = 0, {}
    for instance, device_class, nodes in devices:
        for name, (first, second) in CLASSES[device_class][1].items():
            value = np.abs(voltage(nodes[first]) - voltage(nodes[second]))
            limit = limits[device_class][name]
            warnings += int(np.count_nonzero(value > limit))
            step = int(np.argmax(value))
            margin = limit - value[step]
            if device_class not in worst or margin < worst[device_class][0]:
                worst[device_class] = (margin, instance, name, value[step], limit, step)
    return warnings, worst


def main(argv=None):
    parser = waves.Parser(description=__doc__)
    parser.add_argument("--netlist", required=True, help="the run's deck, whose includes hold the cells")
    parser.add_argument("--points", required=True, help="ngspice wrdata table of every node at every sweep step")
    parser.add_argument("--steps", required=True, type=int, help="the number of whole steps, from 0")
    args = parser.parse_args(argv)

    models = kit_models()
    subcircuits, top, global_nodes = read_netlist(args.netlist, models)
    devices = flatten(subcircuits, top, "", {}, global_nodes, [])
    if not devices:
        raise InputError(f"{args.netlist}: no kit MOS or HBT to check")
    limits = {device_class: class_limits(device_class, models) for device_class in {row[1] for row in devices}}
    columns, data = read_points(args.points, args.steps)
    warnings, worst = check(devices, limits, columns, data, args.points)

    figures = {"soa_warnings": warnings}
    for device_class in sorted(worst):
        margin, instance, name, value, limit, step = worst[device_class]
        figures[f"soa_margin_{device_class}_v"] = margin
        print(f"{device_class}: least margin at {instance}, {name} {limit:g} V, {value:.4f} V at step {step}",
              file=sys.stderr)
    return figures


if __name__ == "__main__":
    sys.exit(waves.run(main))
