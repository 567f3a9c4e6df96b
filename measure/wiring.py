"""Wiring capacitance of named nodes in an extracted netlist."""

import argparse
import os
import re
import sys

from measure import netlist

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "": 1.0}


class WiringError(Exception):
    pass


def value_of(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumak]?)f?", text.lower())
    if not match:
        raise WiringError(f"capacitance {text!r} is no number")
    scale = 1e6 if match.group(2) == "meg" else UNITS.get(match.group(2), None)
    if scale is None:
        raise WiringError(f"capacitance {text!r} has an unknown unit")
    return float(match.group(1)) * scale


def node_capacitance(text, cell, nodes):
    """Sum, in farads, of every capacitor on each node of cell (to ground or to other nets)."""
    found = _capacitors(text, cell, nodes)
    return {node: found["totals"].get(node, 0.0) for node in nodes}


def coupling(text, cell, first, second):
    """Sum, in farads, of the capacitors of cell that join node first to node second."""
    if first == second:
        raise WiringError(f"coupling of {first} needs two different nodes")
    found = _capacitors(text, cell, [first, second])
    return found["pairs"].get(frozenset((first, second)), 0.0)


def _capacitors(text, cell, nodes):
    """Capacitance on each node of cell and between each pair, after checking that nodes exist."""
    found = None
    current = None
    for line in netlist.logical_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            current = tokens[1] if len(tokens) > 1 else None
            if current == cell:
                found = {"ports": tokens[2:], "nets": set(), "totals": {}, "pairs": {}}
            continue
        if tokens[0] == ".ends":
            current = None
            continue
        if current != cell or found is None:
            continue
        name = tokens[0]
        if name[0] == "c":
            if len(tokens) < 4:
                raise WiringError(f"capacitor line {line!r} is garbled")
            farads = value_of(tokens[3])
            for node in tokens[1:3]:
                found["totals"][node] = found["totals"].get(node, 0.0) + farads
            pair = frozenset(tokens[1:3])
            found["pairs"][pair] = found["pairs"].get(pair, 0.0) + farads
        found["nets"].update(token for token in tokens[1:] if "=" not in token)
    if found is None:
        raise WiringError(f"the netlist holds no subcircuit {cell}")
    for node in nodes:
        if node not in found["ports"] and node not in found["nets"]:
            raise WiringError(f"subcircuit {cell} has no node {node}")
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.wiring")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--cell", default="mixer_core")
    parser.add_argument("--group", action="append", default=[],
                        help="NAME=NODE,NODE: prints NAME_ff, the largest of the nodes")
    parser.add_argument("--between", action="append", default=[],
                        help="NAME=NODE,NODE: prints NAME_ff, the capacitance between the two nodes")
    parser.add_argument("--across", action="append", default=[],
                        help="NAME=NODE,NODE/NODE,NODE: prints NAME_ff, the largest capacitance between "
                             "a node of the first list and a node of the second")
    options = parser.parse_args(arguments)
    try:
        if not options.netlist:
            raise WiringError("no netlist: give --netlist or set SIGNOFF_NETLIST")
        if not options.group and not options.between and not options.across:
            raise WiringError("give at least one --group, --between or --across")
        groups = {}
        for group in options.group:
            name, _, nodes = group.partition("=")
            if not name or not nodes:
                raise WiringError(f"--group {group!r} is not NAME=NODE,NODE")
            groups[name] = nodes.split(",")
        pairs = {}
        for pair in options.between:
            name, _, nodes = pair.partition("=")
            if not name or len(nodes.split(",")) != 2 or not all(nodes.split(",")):
                raise WiringError(f"--between {pair!r} is not NAME=NODE,NODE with two nodes")
            pairs[name] = [node.lower() for node in nodes.split(",")]
        crossings = {}
        for across in options.across:
            name, _, sides = across.partition("=")
            lists = [side.split(",") for side in sides.split("/")]
            if not name or len(lists) != 2 or not all(node for side in lists for node in side):
                raise WiringError(f"--across {across!r} is not NAME=NODE,NODE/NODE,NODE")
            crossings[name] = [[node.lower() for node in side] for side in lists]
        paths = options.netlist.split()
        text = ""
        for path in paths:
            print(f"wiring: reading {path}")
            try:
                text += open(path).read() + "\n"
            except OSError as error:
                raise WiringError(f"cannot read {path}: {error}") from error
        cell = options.cell.lower()
        totals = node_capacitance(text, cell, [n.lower() for nodes in groups.values() for n in nodes])
        couplings = {name: coupling(text, cell, *nodes) for name, nodes in pairs.items()}
        for name, (first, second) in crossings.items():
            couplings[name] = max(coupling(text, cell, a, b) for a in first for b in second)
    except (WiringError, netlist.NetlistError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    for node, farads in totals.items():
        print(f"{node}_ff = {1e15 * farads:.4g}")
    for name, nodes in groups.items():
        print(f"{name}_ff = {1e15 * max(totals[n.lower()] for n in nodes):.4g}")
    for name, farads in couplings.items():
        print(f"{name}_ff = {1e15 * farads:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
