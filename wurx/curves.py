"""Figures and records of the datasheet curves, read back from run folders."""

import math
import re
import shlex
from pathlib import Path

import numpy as np

from wurx.spicedata import DataError

SWEEP_FILE = "gain_sweep.csv"
SWEEP_HEADER = "rf_mhz,lo_mhz,gain_db"
TWO_TONE_HEADER = "available_dbm,fundamental_dbv,im3_dbv"
IF_MHZ = 2

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
SAMPLE_FOLDER = re.compile(r"^(.+)_sample_(\d+)$")

# NOISE SHARES
# Parts of the noise factor as nf prints them, in cascade order, with plot labels.
NOISE_PARTS = [
    ("source", "source"),
    ("lna", "LNA"),
    ("followers", "followers and bias"),
    ("other", "bond wire, control pins"),
    ("folded", "folded from 3, 5, 7 fLO"),
    ("backend", "R1, mixer, TIA"),
]
NOISE_TOLERANCE = 2e-3


def parse_figures(text, source="output"):
    """Every `name = number` line, by name. A name printed twice or a value that is no number fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise DataError(f"{source}: {name} is {field!r}, not a number") from None
        if not math.isfinite(value):
            raise DataError(f"{source}: {name} is {field}")
        if name in found:
            raise DataError(f"{source}: {name} printed twice")
        found[name] = value
    return found


def read_figures(path, names):
    """The named figures of one log; each must be there."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    found = parse_figures(path.read_text(), str(path))
    if missing := [name for name in names if name not in found]:
        raise DataError(f"{path}: no {', '.join(missing)}")
    return {name: found[name] for name in names}


def read_table(path, header):
    """Rows of numbers under an exact header line, as columns."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].replace(" ", "") != header:
        raise DataError(f"{path}: header is not '{header}'")
    width = len(header.split(","))
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}:{number}: garbled row {line!r}") from None
        if len(values) != width or not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}:{number}: expected {width} finite numbers")
        rows.append(values)
    if len(rows) < 2:
        raise DataError(f"{path}: fewer than two rows")
    columns = np.array(rows).T
    if np.any(np.diff(columns[0]) <= 0):
        raise DataError(f"{path}: {header.split(',')[0]} is not increasing")
    return columns


# GAIN AGAINST RF FREQUENCY
def write_sweep(path, rf_mhz, gains_db):
    if len(rf_mhz) != len(gains_db) or len(rf_mhz) < 2:
        raise DataError("the sweep needs a gain at each of two or more frequencies")
    rows = [SWEEP_HEADER] + [f"{rf:g},{rf - IF_MHZ:g},{gain:.4f}" for rf, gain in zip(rf_mhz, gains_db)]
    Path(path).write_text("\n".join(rows) + "\n")


def read_sweep(folder):
    """RF frequencies (MHz) and conversion gains (dB) of a gain_sweep run folder.

    The file must agree with the figures that the bench printed in the same run.
    """
    folder = Path(folder)
    rf_mhz, lo_mhz, gains = read_table(folder / SWEEP_FILE, SWEEP_HEADER)
    if np.any(np.abs(rf_mhz - lo_mhz - IF_MHZ) > 1e-6):
        raise DataError(f"{folder / SWEEP_FILE}: LO is not RF - {IF_MHZ} MHz at every point")
    printed = read_figures(folder / "command.log", [f"gain_f{rf:g}_db" for rf in rf_mhz])
    if any(abs(printed[f"gain_f{rf:g}_db"] - gain) > 1e-3 for rf, gain in zip(rf_mhz, gains)):
        raise DataError(f"{folder / SWEEP_FILE} differs from the gains in command.log")
    return rf_mhz, gains


# NOISE FIGURE CONTRIBUTIONS
def noise_shares(path):
    """Each part of the noise factor printed by the nf bench, and the total.

    The parts must add up to the printed noise factor, which catches a part
    that was renamed or left out.
    """
    names = [f"f_{name}" for name, _ in NOISE_PARTS]
    figures = read_figures(path, names + ["noise_factor"])
    shares = {name: figures[f"f_{name}"] for name, _ in NOISE_PARTS}
    if any(value < 0 for value in shares.values()):
        raise DataError(f"{path}: a negative share of the noise factor")
    if abs(sum(shares.values()) - figures["noise_factor"]) > NOISE_TOLERANCE:
        raise DataError(f"{path}: the shares add up to {sum(shares.values()):.4f}, not {figures['noise_factor']:.4f}")
    return shares, figures["noise_factor"]


# BALANCE OVER MISMATCH SAMPLES
def balance_samples(folder, corners, names):
    """Figures of every mismatch sample of the balance bench, {corner: {name: array in sample order}}.

    Each corner's samples must run from 1 without a gap, and every corner
    must hold as many as the others.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise DataError(f"{folder}: no such folder")
    numbers = {corner: [] for corner in corners}
    for entry in folder.iterdir():
        match = SAMPLE_FOLDER.match(entry.name)
        if match and match[1] in numbers:
            numbers[match[1]].append(int(match[2]))
    counts = {corner: len(found) for corner, found in numbers.items()}
    for corner, found in numbers.items():
        if not found or sorted(found) != list(range(1, len(found) + 1)):
            raise DataError(f"{folder}: the samples of {corner} are {sorted(found) or 'missing'}, not 1 to N")
    if len(set(counts.values())) != 1:
        raise DataError(f"{folder}: corners hold different numbers of samples {counts}")

    result = {}
    for corner in corners:
        figures = [read_figures(folder / f"{corner}_sample_{number}" / "command.log", names)
                   for number in range(1, counts[corner] + 1)]
        result[corner] = {name: np.array([sample[name] for sample in figures]) for name in names}
    return result


# WAKE-UP
def wakeup_names(command):
    """The vector names of a wakeup run, from the command line of its post script."""
    words = shlex.split(command)
    inner = next((shlex.split(word) for word in words if "wurx.wakeup" in word), None)
    if inner is None:
        raise DataError("the command does not run wurx.wakeup")
    arguments = inner[inner.index("wurx.wakeup") + 1:]
    if len(arguments) < 5:
        raise DataError(f"wurx.wakeup takes no vector names in {command!r}")
    return arguments[3:]


# TWO TONES ON THE MODEL
def read_two_tone(path):
    """Available power per tone (dBm), wanted tone and IM3 product at the baseband (dBV)."""
    available, fundamental, im3 = read_table(path, TWO_TONE_HEADER)
    if len(available) < 3:
        raise DataError(f"{path}: a two-tone sweep needs three or more input levels")
    return available, fundamental, im3


def model_iip3(folder):
    """The iip3_dbm that the model bench printed; it must be printed exactly once in the folder's logs."""
    folder = Path(folder)
    found = []
    for log in sorted(folder.glob("*.log")):
        figures = parse_figures(log.read_text(), str(log))
        if "iip3_dbm" in figures:
            found.append(figures["iip3_dbm"])
    if len(found) != 1:
        raise DataError(f"{folder}: iip3_dbm printed {len(found)} times in its logs, expected once")
    return found[0]


def intercept_lines(available, fundamental, iip3):
    """Slope-1 and slope-3 asymptotes that meet at `iip3`, the first through the lowest input level.

    Returns the intercept's output level and a function of input power that
    gives both asymptotes.
    """
    lowest = int(np.argmin(available))
    output = fundamental[lowest] + iip3 - available[lowest]

    def lines(power):
        power = np.asarray(power, dtype=float)
        return output + (power - iip3), output + 3 * (power - iip3)

    return output, lines
