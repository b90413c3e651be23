"""Balance of the LNA outputs at 917 MHz and the trim of its CS load, one mismatch sample.

With --table it prints instead the CS-only reading at every code, for the
per-code table of the trim procedure (python3 -m wurx.cs_table).
"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from wurx import trim  # noqa: E402
from wurx.deck import Session, compose, environment, expand, run, sense_ports, values  # noqa: E402
from wurx.spicedata import DataError  # noqa: E402

TABLE = Path(__file__).resolve().parents[1] / "wurx" / "data" / "cs_gain_table.csv"

# The RF source has 2 V of AC EMF, so 1 V is available. Every operating point here needs gmin
# stepping, so noopiter skips the plain Newton attempt, which always fails and costs a fifth of the run.
BODY = """
.include benches/harness.spice
ven en_drive 0 {vdd}
vrf_emf emf 0 DC 0 AC 2
.option noopiter

.control
op
STEPS
.endc
"""

CODE = """
alter vtrim0 dc = {levels[0]}
alter vtrim1 dc = {levels[1]}
alter vtrim2 dc = {levels[2]}
alter vtrim3 dc = {levels[3]}
"""

# BOTH FOLLOWERS ACTIVE
# the LNA outputs, which the rows judge
OUTPUTS = """
ac lin 1 917meg 917meg
let cgr = real(v(xfe.out_cg))
let cgi = imag(v(xfe.out_cg))
let csr = real(v(xfe.out_cs))
let csi = imag(v(xfe.out_cs))
echo "point {code} $&cgr $&cgi $&csr $&csi"
"""

# ONE TEST MODE
# The current into the TIA inputs, through the mute switch, R1 and the mixer. The LO sources sit
# at their initial levels in AC, so the buffers hold lo_sw_n high and the mixer in one phase.
READING = """
alter {pin} dc = {vdd}
ac lin 1 917meg 917meg
let tia = i(v.xfe.vsense_{plus}) - i(v.xfe.vsense_{minus})
let tr = real(tia)
let ti = imag(tia)
echo "{mode} {code} $&tr $&ti"
alter {pin} dc = 0
"""


def trim_levels(code, vdd):
    return [vdd if code >> bit & 1 else 0.0 for bit in range(4)]


def sweep_steps(vdd):
    """The LNA outputs at every code, the trim pins driven to 0 or vdd."""
    steps = [CODE.format(levels=trim_levels(code, vdd)) + OUTPUTS.format(code=code) for code in range(trim.CODES)]
    return "".join(steps)


def reading_steps(code, vdd, plus, minus, modes=("cg_only", "cs_only")):
    """Test-mode readings at one code: test_cg asserted for cg_only, test_cs for cs_only."""
    pins = {"cg_only": "vtest_cg", "cs_only": "vtest_cs"}
    steps = CODE.format(levels=trim_levels(code, vdd))
    for mode in modes:
        steps += READING.format(pin=pins[mode], vdd=vdd, plus=plus, minus=minus, mode=mode, code=code)
    return steps


def deck(title, steps):
    """A deck with ammeters at the TIA inputs of the front end, and the nets they sense.

    `steps(plus, minus)` gives the control lines, from the two sensed nets.
    """
    body, (plus, minus) = sense_ports(expand(BODY), "wurx_fe", "wurx_tia", 2)
    return compose(title, body.replace("STEPS", steps(plus, minus))), plus, minus


def points(output, name, width, codes):
    """Complex values printed as `name code re im ...` for exactly these codes."""
    found = values(output, name)
    if sorted(found) != sorted(codes) or any(len(point) != width for point in found.values()):
        raise DataError(f"the run printed {name} for codes {sorted(found)}, expected {sorted(codes)} with {width} numbers")
    return {code: [complex(point[index], point[index + 1]) for index in range(0, width, 2)] for code, point in found.items()}


def reading_db(current):
    """A half-path reading in dB of mA into the TIA per available volt."""
    if not math.isfinite(abs(current)) or abs(current) == 0:
        raise DataError(f"a test-mode reading is {current}")
    return 20 * math.log10(abs(current) * 1e3)


def table_main(vdd):
    def steps(plus, minus):
        return "".join(reading_steps(code, vdd, plus, minus, ("cs_only",)) for code in range(trim.CODES))

    text, _, _ = deck("balance: CS-only reading per trim code", steps)
    output = run(text, "trim_table")
    readings = points(output, "cs_only", 2, range(trim.CODES))
    for code in range(trim.CODES):
        print(f"cs_read_code{code}_db = {reading_db(readings[code][0]):.5f}")


def main(vdd):
    table = trim.read_table(TABLE)
    title = "balance: LNA outputs per trim code and the trim's test-mode readings"
    text, plus, minus = deck(title, lambda plus, minus: sweep_steps(vdd))
    readings = {}

    with Session(text, "balance") as session:
        gains = points(session.opening, "point", 4, range(trim.CODES))

        def read(code):
            if code not in readings:
                output = session.command(reading_steps(code, vdd, plus, minus))
                cg = points(output, "cg_only", 2, [code])[code][0]
                cs = points(output, "cs_only", 2, [code])[code][0]
                readings[code] = (reading_db(cg), reading_db(cs))
            return readings[code]

        chosen = trim.choose_code(read, table)

    imbalances = [trim.imbalance_db(*gains[code]) for code in range(trim.CODES)]
    phases = [trim.phase_error_deg(*gains[code]) for code in range(trim.CODES)]
    best = trim.best_code(imbalances)
    default = trim.DEFAULT_CODE

    print(
        "note: the trim reads the CG-only and CS-only gains with test_cg and then test_cs asserted, as the AC "
        "current into the TIA inputs at 917 MHz with the mixer held in one phase, in the run of the sweep; "
        "the rows judge the LNA outputs with both followers active"
    )
    print("note: the per-code CS gain table is design data, the same reading on the extracted LNA at tt")
    print(f"read_codes = {len(readings)}")
    print(f"read_gap_db = {readings[default][0] - readings[default][1]:.4f}")
    print(f"chosen_code = {chosen}")
    print(f"best_code = {best}")
    print(f"code_error = {abs(chosen - best)}")
    print(f"edge_codes = {trim.edge_distance(best)}")
    print(f"trimmed_gain_db = {imbalances[chosen]:.4f}")
    print(f"trimmed_phase_deg = {phases[chosen]:.3f}")
    print(f"untrimmed_gain_db = {imbalances[default]:.4f}")
    print(f"untrimmed_phase_deg = {phases[default]:.3f}")
    for code in range(trim.CODES):
        print(f"phase_code{code}_deg = {phases[code]:.3f}")


if __name__ == "__main__":
    try:
        supply = float(environment("SIGNOFF_VDD"))
        if sys.argv[1:] == ["--table"]:
            table_main(supply)
        elif sys.argv[1:]:
            raise DataError(f"unknown arguments {sys.argv[1:]}")
        else:
            main(supply)
    except DataError as error:
        print(f"balance: {error}", file=sys.stderr)
        sys.exit(1)
