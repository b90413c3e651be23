"""Trim of the CS load from the two half-path gains.

The tester reads the CG-only and CS-only gains at the default code, maps
their gap through the per-code CS gain table of the LNA, sets that code,
reads both gains once more and steps one code if the table says that the
step closes the remaining gap.
"""

import csv
import math
from pathlib import Path

from wurx.spicedata import DataError

CODES = 16
DEFAULT_CODE = 8


def read_table(path):
    """Per-code CS gain in dB from a CSV of code, cs_gain_db."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    rows = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(rows)
    table = {}
    for row in reader:
        try:
            table[int(row["code"])] = float(row["cs_gain_db"])
        except (KeyError, TypeError, ValueError) as error:
            raise DataError(f"{path}: bad row {row}: {error}") from None
    return check_table([table.get(code) for code in range(CODES)])


def check_table(table):
    if len(table) != CODES or any(value is None or not math.isfinite(value) for value in table):
        raise DataError(f"the table needs a finite gain for each of {CODES} codes")
    steps = [table[code + 1] - table[code] for code in range(CODES - 1)]
    if any(step <= 0 for step in steps):
        raise DataError("the CS gain must rise with the code")
    return list(table)


def nearest_code(table, base_code, gap_db):
    """Code whose table gain lies `gap_db` above that of `base_code`."""
    target = table[base_code] + gap_db
    return min(range(CODES), key=lambda code: (abs(table[code] - target), code))


def choose_code(read, table, default=DEFAULT_CODE):
    """Run the procedure. `read(code)` returns (cg_db, cs_db) at that code."""
    table = check_table(table)
    cg_db, cs_db = read(default)
    code = nearest_code(table, default, cg_db - cs_db)
    cg_db, cs_db = read(code)
    gap = cg_db - cs_db
    step = 1 if gap > 0 else -1
    neighbour = code + step
    if 0 <= neighbour < CODES:
        remaining = gap - (table[neighbour] - table[code])
        if abs(remaining) < abs(gap):
            code = neighbour
    return code


def imbalance_db(cg_gain, cs_gain):
    """Magnitude imbalance of two complex output gains, dB."""
    if abs(cg_gain) == 0 or abs(cs_gain) == 0:
        raise DataError("an output gain is zero")
    return abs(20 * math.log10(abs(cs_gain) / abs(cg_gain)))


def phase_error_deg(cg_gain, cs_gain):
    """Deviation of the two outputs from anti-phase, degrees."""
    if abs(cg_gain) == 0 or abs(cs_gain) == 0:
        raise DataError("an output gain is zero")
    difference = math.degrees(math.atan2((cs_gain / cg_gain).imag, (cs_gain / cg_gain).real))
    return abs(180 - abs(difference))


def best_code(imbalances):
    """Code of least magnitude imbalance; the lower code on a tie."""
    if len(imbalances) != CODES:
        raise DataError(f"a sweep needs {CODES} codes")
    return min(range(CODES), key=lambda code: (imbalances[code], code))


def edge_distance(code):
    if not 0 <= code < CODES:
        raise DataError(f"code {code} out of range")
    return min(code, CODES - 1 - code)
