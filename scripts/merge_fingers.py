#!/usr/bin/env python3
"""Merges the parallel fingers of each MOSFET in a netlist from `signoff extract`.

Fingers of one model, w and l, on the same gate and bulk nets and the same
pair of drain and source nets (in either order), become one instance with
m set to their count. Its junction areas and perimeters are the fingers'
sums on each net, divided by m, since the kit's wrapper multiplies every
instance quantity by m. Every other line is kept as it is.

w and ng are not summed: the sg13_hv cards scale rbulko and rwello with
ng/w and PSP multiplies them by nf again, and a single wide finger gets the
gate resistance of its whole width. Either way the gate-off ESD devices
lose their overlap and junction capacitance above 1 GHz (design notes,
Merged extracted netlists).

Usage: merge_fingers.py IN OUT
"""
import math
import os
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
MOS_REQUIRED = ("w", "l", "ad", "pd", "as", "ps")
MOS_ALLOWED = set(MOS_REQUIRED) | {"pre_layout"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa]?)$",
                    re.IGNORECASE)


class MergeError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"{where}: not a number: {text!r}")
    number = float(match.group(1)) * SCALE[match.group(2).lower()]
    if not math.isfinite(number):
        raise MergeError(f"{where}: not a finite number: {text!r}")
    return number


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise MergeError(f"line {number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse_instance(tokens, where):
    split = next((i for i, t in enumerate(tokens) if "=" in t), len(tokens))
    positional, pairs = tokens[:split], tokens[split:]
    if len(positional) < 3:
        raise MergeError(f"{where}: an instance needs a node and a model")
    params = {}
    for pair in pairs:
        key, sep, text = pair.partition("=")
        if not key or not text or "=" in text:
            raise MergeError(f"{where}: garbled parameter {pair!r}")
        if key.lower() in params:
            raise MergeError(f"{where}: parameter {key} given twice")
        params[key.lower()] = text
    return positional[1:-1], positional[-1], params


class Group:
    def __init__(self, name, nodes, model, params):
        self.name = name
        self.drain, self.gate, self.source, self.bulk = nodes
        self.model = model
        self.params = params
        self.count = 0
        self.area = {}
        self.perimeter = {}

    def add(self, nodes, params, where):
        drain, source = nodes[0], nodes[2]
        sides = [(drain, "ad", "pd"), (source, "as", "ps")]
        if self.drain == self.source:
            sides = [("d", "ad", "pd"), ("s", "as", "ps")]
        for net, area, perimeter in sides:
            self.area[net] = self.area.get(net, 0.0) + value(params[area], where)
            self.perimeter[net] = self.perimeter.get(net, 0.0) + value(params[perimeter], where)
        self.count += 1

    def line(self):
        drain, source = (("d", "s") if self.drain == self.source
                         else (self.drain, self.source))
        m = self.count
        extra = "".join(f" {k}={v}" for k, v in self.params.items()
                        if k not in MOS_REQUIRED)
        return (f"{self.name} {self.drain} {self.gate} {self.source} {self.bulk} "
                f"{self.model} w={self.params['w']} l={self.params['l']} m={m} "
                f"ad={self.area[drain] / m:.9g} pd={self.perimeter[drain] / m:.9g} "
                f"as={self.area[source] / m:.9g} ps={self.perimeter[source] / m:.9g}"
                f"{extra}")


def merge(text):
    out = []
    groups = {}
    subckt = ends = False
    for number, line in logical_lines(text):
        where = f"line {number}"
        if not line or line.startswith("*"):
            out.append(line)
            continue
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if subckt or len(tokens) < 2:
                raise MergeError(f"{where}: unexpected .subckt")
            subckt = True
            out.append("* MOSFET fingers merged by scripts/merge_fingers.py")
            out.append(line)
        elif head == ".ends":
            if not subckt or ends:
                raise MergeError(f"{where}: unexpected .ends")
            ends = True
            out.append(line)
        elif not subckt or ends:
            raise MergeError(f"{where}: element outside the subcircuit")
        elif head[0] in "cr":
            if len(tokens) != 4:
                raise MergeError(f"{where}: a capacitor or resistor needs two nodes and a value")
            value(tokens[3], where)
            out.append(line)
        elif head[0] == "x":
            nodes, model, params = parse_instance(tokens, where)
            for key in params:
                value(params[key], where)
            if model.lower() not in MOS_MODELS:
                out.append(line)
                continue
            if len(nodes) != 4:
                raise MergeError(f"{where}: {model} needs four nodes")
            unknown = set(params) - MOS_ALLOWED
            missing = [k for k in MOS_REQUIRED if k not in params]
            if unknown or missing:
                raise MergeError(f"{where}: cannot merge {tokens[0]} "
                                 f"(unknown {sorted(unknown)}, missing {missing})")
            key = (model, nodes[1], nodes[3], frozenset((nodes[0], nodes[2])),
                   value(params["w"], where), value(params["l"], where),
                   tuple(sorted((k, v) for k, v in params.items() if k not in MOS_REQUIRED)))
            if key not in groups:
                groups[key] = Group(tokens[0], nodes, model, params)
                out.append(groups[key])
            groups[key].add(nodes, params, where)
        else:
            raise MergeError(f"{where}: unknown element {tokens[0]!r}")
    if not ends:
        raise MergeError("no .subckt ... .ends")
    return "\n".join(item if isinstance(item, str) else item.line() for item in out) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py IN OUT", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        text = merge(source.read_text())
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1

    # write beside the target and rename, so a failed run leaves no partial netlist
    temporary = target.with_name(target.name + ".tmp")
    temporary.write_text(text)
    os.replace(temporary, target)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
