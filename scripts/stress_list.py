#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stress_list.py  terminal-pair stress measurements from a netlist
# ----------------------------------------------------------------------------
"""Flatten a bench deck and write one max measurement per device terminal pair.

The output is an ngspice include: .save lines for every node that a pair
needs, then a .control block that reports the largest |v(a) - v(b)| of the
1.8 V devices, of the g5v0d10v5 devices and of the MIM capacitors, or of
the classes that --classes names.
"""

import argparse
import os
import re
import sys

# kit devices by terminal list and stress class
MOS_1V8 = {
    "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt",
    "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__special_nfet_01v8",
    "sky130_fd_pr__special_pfet_01v8_hvt",
}
MOS_10V5 = {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"}
MIM = {"sky130_fd_pr__cap_mim_m3_1"}
PASSIVE = {
    "sky130_fd_pr__res_high_po": 3,
    "sky130_fd_pr__res_generic_po": 2,
    "sky130_fd_pr__model__parasitic__diode_pw2dn": 2,
    "sky130_fd_pr__model__parasitic__diode_ps2dn": 2,
    "sky130_fd_pr__diode_pw2nd_05v5": 2,
}
CLASSES = ("1v8", "10v5", "mim")
# pairs above these are listed one by one in the log
LIMITS = {"1v8": 2.0, "10v5": 10.5, "mim": 5.0}
GROUND = {"0", "gnd"}


class NetlistError(Exception):
    pass


def device_class(model):
    if model in MOS_1V8:
        return "1v8", 4
    if model in MOS_10V5:
        return "10v5", 4
    if model in MIM:
        return "mim", 2
    if model in PASSIVE:
        return "passive", PASSIVE[model]
    return None, 0


def logical_lines(text, source):
    """Join continuations, drop comments and control blocks, lower-case."""
    lines = []
    in_control = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$ ")[0].split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        lowered = stripped.lower()
        if lowered.startswith(".control"):
            in_control = True
            continue
        if lowered.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        if lowered.startswith(".inc"):
            # paths keep their case
            lowered = lowered.split()[0] + " " + " ".join(stripped.split()[1:])
        if lowered.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0] + " " + lowered[1:].strip(), lines[-1][1])
        else:
            lines.append((lowered, f"{source}:{number}"))
    if in_control:
        raise NetlistError(f"{source}: .control block is never closed")
    return lines


def parse(lines, subckts, top, root):
    """Fill subckts {name: (ports, body)} and top [(line, where)]; return includes."""
    includes = []
    current = None
    for line, where in lines:
        words = line.split()
        keyword = words[0]
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside .subckt {current[0]}")
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends with no .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif keyword in (".include", ".inc"):
            if len(words) != 2:
                raise NetlistError(f"{where}: unreadable .include")
            path = words[1].strip("'\"")
            includes.append(re.sub(r"\$root", lambda _: root, path, flags=re.IGNORECASE))
        elif current is not None:
            current[2].append((line, where))
        else:
            top.append((line, where))
    if current is not None:
        raise NetlistError(f".subckt {current[0]} is never closed")
    return includes


def instance_parts(line, where):
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 2:
        raise NetlistError(f"{where}: instance without a subcircuit: {line}")
    return words[0], words[1:-1], words[-1]


def flatten(subckts, top, prefix="", mapping=None, depth=0):
    """Yield (instance path, model, [nodes]) for every kit device below top."""
    if depth > 20:
        raise NetlistError("hierarchy deeper than 20 levels")
    for line, where in top:
        if not line.startswith("x"):
            if line.startswith("m"):
                raise NetlistError(f"{where}: bare MOS element, expected a kit subcircuit: {line}")
            continue
        name, nodes, model = instance_parts(line, where)
        nodes = [node_name(node, prefix, mapping) for node in nodes]
        kind, terminals = device_class(model)
        if kind is not None:
            if len(nodes) != terminals:
                raise NetlistError(f"{where}: {model} needs {terminals} terminals, has {len(nodes)}")
            yield prefix + name, model, nodes
        elif model.startswith("sky130_fd_pr__"):
            raise NetlistError(f"{where}: kit device {model} has no stress class")
        elif model in subckts:
            ports, body = subckts[model]
            if len(ports) != len(nodes):
                raise NetlistError(f"{where}: {model} has {len(ports)} ports, {len(nodes)} given")
            yield from flatten(subckts, body, prefix + name + ".",
                               dict(zip(ports, nodes)), depth + 1)
        else:
            raise NetlistError(f"{where}: unknown subcircuit {model}")


def node_name(node, prefix, mapping):
    if node in GROUND:
        return "0"
    if mapping is not None and node in mapping:
        return mapping[node]
    return prefix + node


def block_of(path):
    """The instance below the bench's top instance, or the top one itself."""
    parts = path.split(".")
    return parts[1] if len(parts) > 2 else parts[0]


def stress_pairs(devices):
    """Unique node pairs of each stress class and block, sorted, one device named."""
    pairs = {kind: {} for kind in CLASSES}
    for path, model, nodes in devices:
        kind, _ = device_class(model)
        if kind not in pairs:
            continue
        for first in range(len(nodes)):
            for second in range(first + 1, len(nodes)):
                a, b = sorted((nodes[first], nodes[second]))
                if a != b:
                    pairs[kind].setdefault((block_of(path), a, b), path)
    return {kind: [((a, b), path) for (_, a, b), path in sorted(found.items(),
                                                                key=lambda item: item[0][1:] + item[0][:1])]
            for kind, found in pairs.items()}


def probe(node):
    return "0" if node == "0" else f"v({node})"


def control_block(pairs, classes=CLASSES, name="stress", window_from=None):
    """ngspice include text that saves the nodes and prints the worst pairs.

    With window_from, only the time points from that many seconds on count,
    and every figure is named after name in place of stress.
    """
    pairs = {kind: pairs[kind] for kind in classes}
    nodes = sorted({node for found in pairs.values() for pair, _ in found
                    for node in pair if node != "0"})
    blocks = sorted({block_of(path) for found in pairs.values() for _, path in found})
    out = ["* generated by scripts/stress_list.py; do not edit"]
    out += [f".save v({node})" for node in nodes]
    out += [".control", f"let {name}_missing = 0"]
    label = "" if name == "stress" else f"{name} "
    mask = ""
    if window_from is not None:
        # a 0/1 mask keeps the maximum of a non-negative pair to the window
        mask = f" * {name}_window"
        out += [f"let {name}_window = time ge {window_from:g}",
                f"if vecmax(time) < {window_from:g}",
                f"  let {name}_missing = {name}_missing + 1",
                "end"]
    for kind in classes:
        out += [f"let {name}_{kind}_v = 0", f"set {name}_{kind}_worst = none"]
        out += [f"let {name}_{kind}_{block}_v = 0" for block in blocks]
        for (a, b), path in pairs[kind]:
            block = block_of(path)
            out += [
                "let pair = -1",
                f"let pair = vecmax(abs({probe(a)} - {probe(b)}){mask})",
                "if pair < 0",
                f"  let {name}_missing = {name}_missing + 1",
                "end",
                f"if pair > {name}_{kind}_v",
                f"  let {name}_{kind}_v = pair",
                f"  set {name}_{kind}_worst = \"{path} {a} {b}\"",
                "end",
                f"if pair > {name}_{kind}_{block}_v",
                f"  let {name}_{kind}_{block}_v = pair",
                "end",
                f"if pair > {LIMITS[kind]}",
                f"  echo \"{label}over {kind} limit: {path} {a} {b} $&pair\"",
                "end",
            ]
    out += [
        f"if {name}_missing > 0",
        f"  echo \"{name}_missing_pairs = $&{name}_missing\"",
        "else",
    ]
    for kind in classes:
        out += [f"  echo \"{name}_{kind}_v = $&{name}_{kind}_v\"",
                f"  echo \"{name}_{kind}_pairs = {len(pairs[kind])}\"",
                f"  echo \"worst {label}{kind} pair: ${name}_{kind}_worst\""]
        kind_blocks = sorted({block_of(path) for _, path in pairs[kind]})
        out += [f"  echo \"{name}_{kind}_{block}_v = $&{name}_{kind}_{block}_v\""
                for block in kind_blocks]
    out += ["end", ".endc", ""]
    return "\n".join(out)


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None


def load(deck, cell_files, root, skip=None):
    subckts, top = {}, []
    pending = [deck] + list(cell_files)
    seen = set()
    while pending:
        path = pending.pop(0)
        real = os.path.realpath(path)
        if real in seen:
            continue
        seen.add(real)
        includes = parse(logical_lines(read(path), path), subckts,
                         top if path == deck else [], root)
        includes = [os.path.join(os.path.dirname(path), include) for include in includes]
        skipped = {os.path.realpath(name) for name in ([skip] if isinstance(skip, str) else skip or [])}
        pending += [include for include in includes if os.path.realpath(include) not in skipped]
    if not top:
        raise NetlistError(f"{deck}: no top-level element")
    return subckts, top


def class_list(text):
    """Stress classes named in a comma-separated option, in their usual order."""
    named = [word.strip() for word in text.split(",")]
    unknown = [word for word in named if word not in CLASSES]
    if unknown or not text.strip():
        raise argparse.ArgumentTypeError(
            f"unknown stress class {', '.join(unknown) or repr(text)}; choose from {', '.join(CLASSES)}")
    return tuple(kind for kind in CLASSES if kind in named)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("cells", nargs="*", help="subcircuit files that the simulator supplies")
    parser.add_argument("--root", default=".", help="value of $ROOT in .include lines")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--classes", type=class_list,
                        help="measure only these classes (from 1v8, 10v5, mim), each of which "
                             "must have a device; by default all three are measured and the "
                             "deck must hold 1.8 V and g5v0d10v5 devices")
    parser.add_argument("--from", dest="window_from", type=float,
                        help="count only the time points from this many seconds on")
    parser.add_argument("--skip", action="append", default=[],
                        help="an include of the deck that another run of this script writes")
    parser.add_argument("--name", default="stress",
                        help="name that the figures start with in place of stress")
    args = parser.parse_args(argv)
    if not re.fullmatch(r"[a-z][a-z0-9_]*", args.name):
        parser.error(f"--name {args.name!r} is not a lower-case word")
    if args.window_from is not None and not args.window_from >= 0:
        parser.error("--from must be a time of zero or more")
    try:
        subckts, top = load(args.deck, args.cells, os.path.abspath(args.root),
                            [args.output] + args.skip)
        devices = list(flatten(subckts, top))
        pairs = stress_pairs(devices)
        if args.classes is None:
            classes = CLASSES
            if not pairs["1v8"] or not pairs["10v5"]:
                raise NetlistError("no 1.8 V or no g5v0d10v5 device found")
        else:
            classes = args.classes
            empty = [kind for kind in classes if not pairs[kind]]
            if empty:
                raise NetlistError(f"no device of class {', '.join(empty)} found")
    except NetlistError as error:
        print(f"stress_list: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write(control_block(pairs, classes, args.name, args.window_from))
    counts = ", ".join(f"{kind} {len(pairs[kind])}" for kind in classes)
    print(f"stress_list: {len(devices)} devices, pairs: {counts}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
