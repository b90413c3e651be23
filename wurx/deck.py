"""Decks and ngspice runs for the command benches.

A command bench gets the corner's header and the leaf cells from signoff
and writes its own deck around them. Project includes (the top and the
bench fixtures) are expanded in place, because ngspice resolves a relative
include against the including file's folder, not the project root.
"""

import os
import re
import subprocess
from pathlib import Path

from wurx.spicedata import DataError

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


def expand(text, root=ROOT, depth=0):
    """Replace each `.include` of a project file by the file's text."""
    if depth > 8:
        raise DataError("includes nest too deep")
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        name = match.group(1).strip("'\"")
        path = Path(name) if os.path.isabs(name) else root / name
        if not path.is_file():
            raise DataError(f"include {name}: no such file")
        lines.append(expand(path.read_text(), root, depth + 1))
    return "\n".join(lines)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise DataError(f"{name} is not set: run this bench from signoff")
    return value


def compose(title, body):
    """A deck on the corner's header and cells, with the project includes expanded."""
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise DataError(f"{path}: no such file")
    return f"{title}\n.include {header}\n.include {netlist}\n{expand(body)}\n.end\n"


def run(deck, name, folder=None):
    """Run a deck in batch mode and return its output; a failed run raises."""
    folder = Path(folder or environment("SIGNOFF_DIR"))
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise DataError(f"ngspice failed on {deck_path} (exit {result.returncode})")
    for line in output.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "warning" not in line.lower():
            raise DataError(f"ngspice reported an error on {deck_path}: {line.strip()}")
    return output


def values(output, prefix):
    """Lines `prefix index number ...` of a run's output, by index."""
    found = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) < 2 or fields[0] != prefix:
            continue
        try:
            index = int(fields[1])
            numbers = [float(field) for field in fields[2:]]
        except ValueError:
            raise DataError(f"garbled line: {line.strip()}") from None
        if index in found:
            raise DataError(f"{prefix} {index} printed twice")
        found[index] = numbers
    return found
