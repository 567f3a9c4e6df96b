"""Decks run by the command benches outside signoff's own deck runner."""

import os
import re
import subprocess

STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class DeckError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise DeckError(f"{name} is not set; run this through signoff as a command bench")
    return value


def inline(path, root, seen=()):
    """The deck at path with its relative .include lines expanded and $ROOT replaced."""
    if path in seen:
        raise DeckError(f"{path} includes itself")
    try:
        text = open(path).read()
    except OSError as error:
        raise DeckError(f"cannot read {path}: {error}") from error
    lines = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            child = os.path.join(root, match.group(1))
            lines.append(f"* from {match.group(1)}")
            body = inline(child, root, seen + (path,)).splitlines()
            lines.extend(body[1:] if body and body[0].startswith("*") else body)
        else:
            lines.append(line.replace("$ROOT", root))
    return "\n".join(lines) + "\n"


def assemble(template, root, folder, name, parameters=None):
    """Write template as a runnable deck in folder, with signoff's corner header and cells.

    parameters, a mapping of names to numbers, become .param lines ahead of the body.
    """
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    pdk = environment("PDK_ROOT")
    body = inline(os.path.join(root, template), root).splitlines()
    title, rest = body[0], body[1:]
    lines = [title, f".include {header}", f".include {netlist}",
             f".include {os.path.join(pdk, STANDARD_CELLS)}"]
    lines += [f".param {key}={value:.9g}" for key, value in (parameters or {}).items()]
    lines += rest
    deck = os.path.join(folder, name)
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\n")
        for model in OSDI:
            handle.write(f"osdi {os.path.join(pdk, 'ihp-sg13g2/libs.tech/ngspice/osdi', model)}\n")
    return deck


def run(deck, folder, timeout):
    """Run ngspice on deck in folder and return its output; fail on any error."""
    log = os.path.splitext(deck)[0] + ".log"
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise DeckError(f"{deck} ran past {timeout} s") from error
    except OSError as error:
        raise DeckError(f"cannot run ngspice: {error}") from error
    output = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(output)
    errors = [line for line in output.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise DeckError(f"{deck} failed: {detail}; see {log}")
    return output


def figures(output):
    """Every 'name = number' line of an ngspice run."""
    found = {}
    for line in output.splitlines():
        match = re.match(r"\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    return found
