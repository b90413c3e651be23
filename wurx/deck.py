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
FAILURE = re.compile(
    r"\berror\b|simulation\(s\) aborted|timestep too small|no such command|unable to open|"
    r"undefined parameter|too (few|many) parameters|unknown subckt",
    re.IGNORECASE,
)
# ngspice falls back to a transient when gmin and source stepping fail, and takes its last
# state as the operating point, which can leave a latch or a start-up loop anywhere.
FALLBACK = re.compile(r"transient op", re.IGNORECASE)
PROMPT = re.compile(r"^ngspice \d+ -> ")
MAX_LINES = 100000


# AC RUNS OF THE WHOLE MACRO
# The RF source has 2 V of AC EMF, so 1 V is available. Every operating point here needs gmin
# stepping, so noopiter skips the plain Newton attempt, which always fails and costs a fifth of the run.
AC_BODY = """
.include benches/harness.spice
ven en_drive 0 {vdd}
vrf_emf emf 0 DC 0 AC 2
.option noopiter

.control
op
let vcm_level = v(xfe.vcm)
echo "vcm 0 $&vcm_level"
STEPS
.endc
"""

TRIM = """
alter vtrim0 dc = {levels[0]}
alter vtrim1 dc = {levels[1]}
alter vtrim2 dc = {levels[2]}
alter vtrim3 dc = {levels[3]}
"""


def trim_steps(code, vdd):
    """Control lines that drive trim0 to trim3 to a code, each pin to 0 or vdd."""
    if not 0 <= code < 16 or int(code) != code:
        raise DataError(f"code {code} out of range")
    return TRIM.format(levels=[vdd if code >> bit & 1 else 0.0 for bit in range(4)])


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
        refuse(line, deck_path)
    return output


def refuse(line, deck_path):
    """Raise on an error line or on the transient fallback of the operating point."""
    if FALLBACK.search(line):
        raise DataError(f"the operating point of {deck_path} needed ngspice's transient fallback: {line.strip()}")
    if FAILURE.search(line) and "warning" not in line.lower():
        raise DataError(f"ngspice reported an error on {deck_path}: {line.strip()}")


class Session:
    """One ngspice run that takes further commands after its deck's own control section.

    The run keeps its mismatch draw from the first command to the last, so a
    procedure can choose what to simulate next from what it has read. Any
    error line or transient fallback of an operating point fails, and the
    whole exchange is kept in NAME.log.
    """

    def __init__(self, deck, name, folder=None):
        folder = Path(folder or environment("SIGNOFF_DIR"))
        self.deck_path = folder / f"{name}.sp"
        self.deck_path.write_text(deck)
        self.log = (folder / f"{name}.log").open("w")
        self.count = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p", self.deck_path.name],
            cwd=folder,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            bufsize=1,
        )
        try:
            self.opening = self.command("")
        except DataError:
            self._abort()
            raise

    def _until(self, marker):
        lines = []
        for _ in range(MAX_LINES):
            line = self.process.stdout.readline()
            if not line:
                raise DataError(f"ngspice ended before {marker!r} on {self.deck_path}")
            self.log.write(line)
            text = PROMPT.sub("", line.strip())
            refuse(text, self.deck_path)
            if line.strip() == marker:
                return "\n".join(lines) + "\n"
            lines.append(text)
        raise DataError(f"no {marker!r} in {MAX_LINES} lines from {self.deck_path}")

    def command(self, text):
        """Run control lines and return what they printed."""
        self.count += 1
        marker = f"session_done_{self.count}"
        try:
            self.process.stdin.write(f"{text.strip()}\necho {marker}\n".lstrip())
            self.process.stdin.flush()
        except OSError as error:
            raise DataError(f"ngspice took no command on {self.deck_path}: {error}") from None
        return self._until(marker)

    def close(self):
        """End the run; an exit other than 0 fails."""
        try:
            if self.process.poll() is None:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            rest, _ = self.process.communicate(timeout=120)
        except (OSError, subprocess.TimeoutExpired):
            self.process.kill()
            rest, _ = self.process.communicate()
        self.log.write(rest or "")
        self.log.close()
        if self.process.returncode != 0:
            raise DataError(f"ngspice failed on {self.deck_path} (exit {self.process.returncode})")

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if error is None:
            self.close()
        else:
            self._abort()

    def _abort(self):
        self.process.kill()
        rest, _ = self.process.communicate()
        self.log.write(rest or "")
        self.log.close()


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


def sense_ports(text, subckt, cell, count):
    """Put a 0 V ammeter in series with the first `count` ports of the one `cell` instance in `subckt`.

    Each ammeter is named vsense_NET and sits between the net and the
    instance, so i(v.X.vsense_NET) is the current into the instance at that
    port. Returns the new text and the nets, in port order.
    """
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", subckt.lower()]]
    if len(starts) != 1:
        raise DataError(f"{len(starts)} definitions of {subckt}, expected one")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines)) if lines[index].lower().split()[:1] == [".ends"]), None)
    if end is None:
        raise DataError(f"{subckt} has no .ends")

    found = []
    for index in range(start + 1, end):
        fields = lines[index].split()
        if fields and fields[0][0] in "xX":
            name = next((field for field in reversed(fields) if "=" not in field), None)
            if name == cell:
                found.append(index)
    if len(found) != 1:
        raise DataError(f"{subckt} holds {len(found)} instances of {cell}, expected one")
    index = found[0]
    if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
        raise DataError(f"the {cell} instance in {subckt} runs over more than one line")
    fields = lines[index].split()
    nets = fields[1 : 1 + count]
    if len(nets) != count or cell in nets or len(set(nets)) != count:
        raise DataError(f"the {cell} instance in {subckt} has no {count} distinct ports to sense")

    fields[1 : 1 + count] = [f"{net}_sense" for net in nets]
    ammeters = [f"vsense_{net} {net} {net}_sense 0" for net in nets]
    lines[index : index + 1] = ammeters + [" ".join(fields)]
    return "\n".join(lines) + "\n", nets
