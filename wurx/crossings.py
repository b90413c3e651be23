"""Writes doc/crossings.md from the crossing runs of make crossings.

Usage: python3 -m wurx.crossings RUNS OUTPUT CONFIG BENCH [BENCH ...]

RUNS holds one signoff sim run a corner (RUNS/CORNER/spec/table.md and
values.csv), with the command of each in RUNS/CORNER.cmd and the commit of
the tree in RUNS/commit and RUNS/changes. CONFIG is the crossings
configuration; its own corners are documented, and every row that the
benches measure. The document is written even when a row has no figure,
and the command then exits 1.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

from wurx.deck import ROOT
from wurx.spicedata import DataError

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# shortest bench of each block, the whole-macro benches and the trim
BLOCKS = [
    ("wurx_lna", "s11, lna_gain", "S11 on the whole macro, LNA gains and the mute shift"),
    ("wurx_fvf", "fvf_loop", "follower loop gain, active and muted"),
    ("wurx_tia", "tia_loop", "TIA loop gain, differential and common mode"),
    ("wurx_bias", "bias_start", "enable step and supply ramp"),
    ("wurx_mixer, wurx_lobuf", "conv_gain", "conversion gain of the whole macro"),
    ("whole macro", "nf", "double-sideband noise figure"),
    ("every block", "saturation", "least saturation margin of the signal-path devices"),
    ("wurx_lna", "balance", "imbalance and trim over 30 mismatch samples"),
]


def load_config(path, root=ROOT, depth=0):
    """Corners defined in the file itself, and every [[spec]] row of it and its includes, by name."""
    path = Path(path) if Path(path).is_absolute() else root / path
    if depth > 8:
        raise DataError("includes nest too deep")
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DataError(f"{path}: {error}") from None
    includes = data.get("include", [])
    rows = {}
    for include in [includes] if isinstance(includes, str) else includes:
        rows |= load_config(include, root, depth + 1)[1]
    for row in data.get("spec", []):
        if row.get("name") in rows or "figure" not in row or "about" not in row:
            raise DataError(f"{path}: row {row.get('name')} is repeated or has no figure or about")
        rows[row["name"]] = row
    return data.get("corner", []), rows


def read_table(path):
    """Rows of a signoff table.md, as dicts by its column names."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(cells) < 2 or cells[0] != TABLE_HEADER or set("".join(cells[1])) - set("-"):
        raise DataError(f"{path}: not a signoff results table")
    rows = []
    for number, row in enumerate(cells[2:], start=3):
        if len(row) != len(TABLE_HEADER) or not lines[number - 1].startswith("|"):
            raise DataError(f"{path}:{number}: garbled row")
        rows.append(dict(zip(TABLE_HEADER, row)))
    return rows


def read_values(path):
    """Figures of a signoff values.csv by row name, each row's in the order printed."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != VALUES_HEADER:
            raise DataError(f"{path}: not a signoff values file")
        found = {}
        for number, row in enumerate(reader, start=2):
            if len(row) != len(VALUES_HEADER):
                raise DataError(f"{path}:{number}: garbled row")
            name, where, value, unit, netlist = row
            try:
                found.setdefault(name, []).append({"where": where, "value": float(value), "unit": unit, "netlist": netlist})
            except ValueError:
                raise DataError(f"{path}:{number}: garbled value {value!r}") from None
    return found


def corner_results(folder, corner, rows, benches):
    """One result a row whose bench ran, from a corner's table.md and values.csv."""
    measured = [name for name, row in rows.items() if row["figure"].split(".")[0] in benches]
    by_about = {rows[name]["about"]: name for name in measured}
    table = read_table(folder / "spec" / "table.md")
    values = read_values(folder / "spec" / "values.csv")
    statuses = {}
    for line in table:
        if line["Row"] not in by_about:
            raise DataError(f"{folder}: the table holds {line['Row']!r}, which no bench of the crossings measures")
        statuses[by_about[line["Row"]]] = line
    if missing := [name for name in measured if name not in statuses]:
        raise DataError(f"{folder}: the table lacks the rows {', '.join(missing)}")

    sample = re.compile(rf"{re.escape(corner)} sample \d+")
    results = []
    for name in measured:
        line = statuses[name]
        found = values.get(name, [])
        plain = [value for value in found if value["where"] == corner]
        sampled = [value for value in found if sample.fullmatch(value["where"])]
        if plain and sampled or len(plain) + len(sampled) != len(found):
            raise DataError(f"{folder}: {name} was not all taken at {corner}")
        figures = [value["value"] for value in found]
        if sampled:
            figures = [sampled_worst(folder, name, line["Worst"], figures)]
        results.append({
            "row": name,
            "figure": rows[name]["figure"],
            "limit": line["Limit"],
            "unit": line["Unit"],
            "values": figures,
            "samples": len(sampled),
            "netlists": sorted({value["netlist"] for value in found}),
            "status": line["Status"],
            "stretch": bool(rows[name].get("stretch")),
        })
    return results


def sampled_worst(folder, name, worst, figures):
    """The worst figure of a sampled row, as signoff's table gives it; it must be one of the samples."""
    try:
        value = float(worst)
    except ValueError:
        raise DataError(f"{folder}: {name} has no worst figure in the table ({worst!r})") from None
    if not any(abs(value - figure) <= 1e-9 + 1e-4 * abs(figure) for figure in figures):
        raise DataError(f"{folder}: the worst figure {worst} of {name} is none of its samples")
    return value


def figure_text(entry):
    text = " / ".join(f"{value:.4g}" for value in entry["values"])
    if text and entry.get("samples"):
        text += f" (worst of {entry['samples']})"
    return text


def verdict(status):
    if status.startswith("met"):
        return "met"
    if status.startswith("missed"):
        return "missed"
    return "no figure"


def corner_text(corner):
    rc = f"R/C {corner['res']}" if "res" in corner else "R/C typical"
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, {rc}"


SCHEMATIC = re.compile(r"^Not a sign-off\. Schematic of (.+?); runs in ", re.MULTILINE)


def schematic_cells(log):
    """The cells that a signoff sim run took from their schematics, from its log."""
    path = Path(log)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    match = SCHEMATIC.search(path.read_text())
    if not match:
        raise DataError(f"{path}: no line says which cells were simulated from their schematics")
    return sorted(cell.strip() for cell in match.group(1).replace(" and ", ", ").split(",") if cell.strip())


def cells_text(schematic, netlists):
    if schematic is None:
        return f"signoff labels the figures {' and '.join(netlists) or 'no'}."
    return (
        f"The cells {', '.join(schematic)} were simulated from their schematics and every other cell from its "
        f"extracted layout (signoff labels such figures {' and '.join(netlists) or 'no'})."
    )


def render(corners, results, commands, commit, changes, schematic=None):
    """The document, from the corners, their results and their commands."""
    names = [corner["name"] for corner in corners]
    netlists = sorted({netlist for rows in results.values() for result in rows for netlist in result["netlists"]})
    state = "a clean tree" if not changes else f"uncommitted changes to {', '.join(changes)}"
    lines = [
        "Generated by `python3 -m wurx.crossings` (`make crossings`) from the runs in build/crossings; do not edit.",
        "",
        "# Crossing corners",
        "",
        "The locked corners take slow silicon cold and hot at low supply and fast silicon hot at both supplies, "
        "with resistors and capacitors following the transistors. The crossings below take the combinations "
        "that they leave out: fast and cold, slow at high supply, passives against transistors, and the skewed "
        "processes. They are defined in crossings/wurx_crossings.toml, which adds them to the front end's "
        "configuration outside signoff/, so CI does not run them.",
        "",
        "| Corner | Process, supply, temperature, passives |",
        "|---|---|",
    ]
    lines += [f"| {corner['name']} | {corner_text(corner)} |" for corner in corners]
    lines += [
        "",
        "Each block runs its shortest bench, and the whole macro runs conv_gain, nf and the saturation margins. The balance bench runs the trim over the same 30 mismatch samples as at the locked corners.",
        "",
        "| Block | Bench | What it runs |",
        "|---|---|---|",
    ]
    lines += [f"| {block} | {bench} | {what} |" for block, bench, what in BLOCKS]
    lines += [
        "",
        "## Results",
        "",
        f"The runs are of commit {commit} on {state}. {cells_text(schematic, netlists)} "
        "A figure in bold misses its limit, and a dash is a row that gave no figure. A row whose bench "
        "prints more than one figure (bias_start: the enable step, then the supply ramp) lists them in order, "
        "and a row over mismatch samples gives the worst sample as signoff's table does.",
        "",
        "| Row | Figure | Limit | Unit | " + " | ".join(names) + " |",
        "|---|---|---|---|" + "---|" * len(names),
    ]
    first = results[names[0]]
    for index, result in enumerate(first):
        cells = []
        for name in names:
            entry = results[name][index]
            figures = figure_text(entry) or "-"
            cells.append(f"**{figures}**" if verdict(entry["status"]) == "missed" else figures)
        limit = result["limit"] + (" (stretch)" if result["stretch"] else "")
        lines.append(f"| {result['row']} | {result['figure']} | {limit} | {result['unit']} | " + " | ".join(cells) + " |")

    misses = [
        (name, entry) for name in names for entry in results[name] if verdict(entry["status"]) != "met"
    ]
    lines += ["", "## Misses", ""]
    for name, entry in misses:
        figure = f"{figure_text(entry)} {entry['unit']}" if entry["values"] else "no figure"
        lines.append(f"- {entry['row']} at {name}: {figure} against {entry['limit']} ({entry['status']})")
    if not misses:
        lines.append("None: every row met its limit at every crossing.")
    lines += ["", "## Commands", "", "Each corner is one run, with the corners run side by side:", ""]
    lines += [f"- `{commands[name]}`" for name in names]
    lines.append("")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) < 4:
        raise SystemExit(__doc__)
    runs, output, config, benches = Path(arguments[0]), Path(arguments[1]), arguments[2], arguments[3:]
    listed = {bench.strip() for _, names, _ in BLOCKS for bench in names.split(",")}
    if set(benches) != listed:
        raise DataError(f"the benches {' '.join(benches)} are not the ones the document lists: {' '.join(sorted(listed))}")
    corners, rows = load_config(config, ROOT)
    if not corners:
        raise DataError(f"{config} defines no corner")
    for name in ("commit", "changes"):
        if not (runs / name).is_file():
            raise DataError(f"{runs / name}: no such file")
    commit = (runs / "commit").read_text().strip()
    if len(commit) != 40:
        raise DataError(f"{runs / 'commit'}: {commit!r} is not a commit")
    changes = [line[3:] for line in (runs / "changes").read_text().splitlines() if line.strip()]

    results, commands, schematic = {}, {}, None
    for corner in corners:
        name = corner["name"]
        command = runs / f"{name}.cmd"
        if not command.is_file():
            raise DataError(f"{command}: no such file")
        commands[name] = command.read_text().strip()
        results[name] = corner_results(runs / name, name, rows, benches)
        cells = schematic_cells(runs / f"{name}.log")
        if schematic is not None and cells != schematic:
            raise DataError(f"{name} took {', '.join(cells)} from schematics, another corner {', '.join(schematic)}")
        schematic = cells
    output.write_text(render(corners, results, commands, commit, changes, schematic))
    unmeasured = [f"{entry['row']} at {name}" for name in results for entry in results[name] if not entry["values"]]
    if unmeasured:
        print(f"crossings: no figure for {', '.join(unmeasured)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except DataError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
