"""Decks of the command benches, built from the corner's header and cells that signoff hands over.

A command bench gets $SIGNOFF_HEADER (models, temperature, seed, supply) and $SIGNOFF_NETLIST (the
listed cells, extracted where they are drawn). The top level and the lumped inductors are not listed
cells, so they are taken from circuits/duoband.sp and the files that it includes.
"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "duoband.sp"
BENCHES = ROOT / "benches"
KIT_FOLDERS = ("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice",)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set; a command bench runs under signoff")
    return Path(value)


def subcircuits(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def top_level(listed, inside=()):
    """circuits/duoband.sp with every include that defines a listed cell left out and the rest made absolute.

    Lines in inside are put at the end of the duoband subcircuit, for sources on its inner nets.
    """
    lines = []
    for line in TOP.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            path = (TOP.parent / match[1]).resolve()
            if subcircuits(path.read_text()) & listed:
                continue
            line = f".include {path}"
        if inside and line.strip().lower().startswith(".ends"):
            lines += list(inside)
        lines.append(line)
    return "\n".join(lines)


def kit_file(name):
    """A file that a bench includes from the kit by name, found under $PDK_ROOT."""
    for folder in KIT_FOLDERS:
        path = Path(os.environ.get("PDK_ROOT", "/nonexistent"), folder, name)
        if path.is_file():
            return path
    raise BenchError(f"{name} is neither beside the bench nor in the kit under $PDK_ROOT")


def body(path, replacements=None, text=None):
    """A bench body with its relative includes made absolute and each marker line replaced.

    text, where given, stands for the file's own text (a bench already rewritten).

    The kit's models are loaded by $SIGNOFF_HEADER, so only the kit's standard-cell netlist is looked
    up in the kit. Includes of the bench files are read in, since a bench file may include the kit's.
    """
    lines = []
    for line in (Path(path).read_text() if text is None else text).splitlines():
        match = INCLUDE.match(line)
        if match and not Path(match[1]).is_absolute():
            local = (Path(path).parent / match[1]).resolve()
            if local.is_file() and local.parent == BENCHES:
                lines.append(body(local))
                continue
            line = f".include {local if local.is_file() else kit_file(match[1])}"
        stripped = line.strip()
        if replacements and stripped in replacements:
            line = replacements[stripped]
        lines.append(line)
    return "\n".join(lines)


def within(netlist_text, cell, lines):
    """The netlist with lines put at the end of one subcircuit, for sources on that cell's inner nets."""
    found, out = False, []
    current = None
    for line in netlist_text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            current = words[1].lower()
        elif keyword == ".ends" and current == cell:
            out += list(lines)
            found = True
        out.append(line)
    if not found:
        raise BenchError(f"the netlist has no .subckt {cell}")
    return "\n".join(out)


def deck(bench_body, netlist_text, title, inside=(), core_inside=()):
    """A deck of the corner's header and cells, the top level and a bench body.

    Lines in inside go into the top level, and lines in core_inside into the core, whose netlist is
    then written into the deck instead of included.
    """
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    cells = within(netlist_text, "core", core_inside) if core_inside else f".include {netlist}"
    return "\n".join([f"* {title}", f".include {header}", cells,
                      top_level(subcircuits(netlist_text), inside), bench_body, ""])


def run(deck_text, folder, name):
    """Runs ngspice on the deck in folder; the log is NAME.log. Raises on any ngspice error."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck_text)
    log = folder / f"{name}.log"
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if done.returncode or errors:
        raise BenchError(f"{path}: ngspice failed ({done.returncode}): {'; '.join(errors[:3])}")
    return log
