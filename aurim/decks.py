"""Block bench decks for a sign-off run"""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
TROUBLE = re.compile(r"(?im)^\s*error|^.*(\berror\s*:|\berror on line|warning from checkvalid|no such vector).*$")


class DeckError(Exception):
    """A block bench that cannot be turned into a deck, or whose ngspice run failed."""


def block_deck(source, header, netlist, iin):
    """A block bench as a deck for this run: the run's models and cells, and the current iin.

    The bench's own includes of spice/ give way to the run's netlist, so that the mirror is
    the extracted one where it is drawn. Figures that only a designer reads are switched off.
    """
    path = pathlib.Path(source)
    lines = path.read_text().splitlines()
    if not lines or lines[0].startswith((".", "*")):
        raise DeckError(f"{path} has no title line")
    body = []
    found = 0
    for line in lines[1:]:
        include = re.match(r"(?i)\s*\.include\s+(\S+)", line)
        if include and include[1].startswith("spice/"):
            continue
        if include and not os.path.isabs(include[1]):
            line = f".include {ROOT / include[1]}"
        if re.match(r"(?i)\s*\.param\b", line) and re.search(r"(?i)\biin\s*=", line):
            line = re.sub(r"(?i)\biin\s*=\s*\S+", f"iin={iin:.9g}", line)
            found += 1
        line = re.sub(r"(?i)\bdesign_figures\s*=\s*\S+", "design_figures=0", line)
        body.append(line)
    if found != 1:
        raise DeckError(f"{path} has {found} .param lines with iin, not 1")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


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
