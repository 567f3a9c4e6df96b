"""SPICE subcircuits, flattened far enough to list devices."""

import re


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Join continuation lines and drop comments; lower case, as ngspice reads them."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].split("$ ", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line has nothing to continue")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def subcircuits(text):
    """Map each subcircuit's name to its ports and its instance lines, as token lists."""
    found = {}
    current = None
    for line in logical_lines(text):
        tokens = _tokens(line)
        if tokens[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {current} is not closed before {tokens[1]}")
            if len(tokens) < 2:
                raise NetlistError("a .subckt line has no name")
            current = tokens[1]
            ports = [token for token in tokens[2:] if "=" not in token and token != "params:"]
            found[current] = {"ports": ports, "instances": []}
        elif tokens[0] == ".ends":
            if current is None:
                raise NetlistError(".ends without a .subckt")
            current = None
        elif current is not None and tokens[0].startswith("x"):
            found[current]["instances"].append(tokens)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return found


def top_instance(text, name):
    """Token list of the top-level instance called name."""
    depth = 0
    for line in logical_lines(text):
        tokens = _tokens(line)
        if tokens[0] == ".subckt":
            depth += 1
        elif tokens[0] == ".ends":
            depth -= 1
        elif depth == 0 and tokens[0] == name.lower():
            return tokens
    raise NetlistError(f"no top-level instance {name}")


def devices(library, instance, model, prefix=""):
    """Every instance of model under instance, as (path, nets), with nets named as ngspice names them."""
    name, nets, cell = _split(instance)
    if cell == model:
        return [(prefix + name, nets)]
    if cell not in library:
        return []
    ports = library[cell]["ports"]
    if len(ports) != len(nets):
        raise NetlistError(f"{prefix + name} gives {len(nets)} nets to {cell}, which has {len(ports)} ports")
    mapping = dict(zip(ports, nets))
    path = prefix + name + "."
    found = []
    for child in library[cell]["instances"]:
        child_name, child_nets, child_cell = _split(child)
        resolved = [mapping.get(net, net if net == "0" else path + net) for net in child_nets]
        found.extend(devices(library, [child_name] + resolved + [child_cell], model, path))
    return found


def _split(tokens):
    plain = [token for token in tokens if "=" not in token]
    if len(plain) < 3:
        raise NetlistError(f"instance {' '.join(tokens)} has no nets or no cell")
    return plain[0], plain[1:-1], plain[-1]


def _tokens(line):
    line = re.sub(r"\s*=\s*", "=", line)
    return line.split()
