"""Block bench decks for a sign-off run"""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
TROUBLE = re.compile(r"(?im)^\s*error|^.*(\berror\s*:|\berror on line|warning from checkvalid|no such vector).*$")


class DeckError(Exception):
    """A block bench that cannot be turned into a deck, or whose ngspice run failed."""


def block_deck(source, header, netlist, iin, settings=None):
    """A bench as a deck for this run: the run's models and cells, the current iin and other settings.

    The bench's own includes of spice/ give way to the run's netlist, so that a cell is the
    extracted one where it is drawn. Figures that only a designer reads are switched off. Each
    name in settings, and iin unless it is None, must stand in exactly one .param line.
    """
    path = pathlib.Path(source)
    lines = path.read_text().splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise DeckError(f"{path} has no title line")
    values = dict(settings or {})
    if iin is not None:
        values["iin"] = f"{iin:.9g}"
    body = []
    found = {name: 0 for name in values}
    for line in lines[1:]:
        include = re.match(r"(?i)\s*\.include\s+(\S+)", line)
        if include and include[1].startswith("spice/"):
            continue
        if include and not os.path.isabs(include[1]):
            line = f".include {ROOT / include[1]}"
        if re.match(r"(?i)\s*\.param\b", line):
            for name, value in values.items():
                line, count = re.subn(rf"(?i)\b{name}\s*=\s*\S+", f"{name}={value}", line)
                found[name] += count
        line = re.sub(r"(?i)\bdesign_figures\s*=\s*\S+", "design_figures=0", line)
        body.append(line)
    for name, count in found.items():
        if count != 1:
            raise DeckError(f"{path} has {count} .param lines with {name}, not 1")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def with_schematic(netlist, cells, path):
    """Write the run's cells to path with the given ones taken from their schematics, and return path.

    A drawn cell comes extracted, with its devices renumbered. Extraction adds capacitance only,
    which moves no DC point, so a bench that reads a device's operating point reads it from the
    schematic of that cell.
    """
    text = pathlib.Path(netlist).read_text()
    for cell in cells:
        definition = re.compile(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*\n?")
        text, count = definition.subn("", text)
        if count != 1:
            raise DeckError(f"{netlist} defines {cell} {count} times, not once")
        text += "\n" + (ROOT / "spice" / f"{cell}.spice").read_text()
    path = pathlib.Path(path)
    path.write_text(text)
    return path


def run(deck, log):
    """Run one deck with ngspice on one thread, keep its log, and return its standard output."""
    deck, log = pathlib.Path(deck), pathlib.Path(log)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                            env=environment)
    log.write_text(result.stdout + "\n" + result.stderr)
    trouble = TROUBLE.search(result.stdout + "\n" + result.stderr)
    if result.returncode != 0 or trouble:
        reason = trouble[0].strip() if trouble else f"exit status {result.returncode}"
        raise DeckError(f"ngspice failed on {deck}: {reason}; see {log}")
    return result.stdout
