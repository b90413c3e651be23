"""Balance of the LNA outputs at 917 MHz and the trim of its CS load, one mismatch sample."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from wurx import trim  # noqa: E402
from wurx.deck import compose, environment, run, values  # noqa: E402
from wurx.spicedata import DataError  # noqa: E402

TABLE = Path(__file__).resolve().parents[1] / "wurx" / "data" / "cs_gain_table.csv"

BODY = """
.include benches/harness.spice
ven en_drive 0 {vdd}
vrf_emf emf 0 DC 0 AC 2

.control
op
STEPS
.endc
"""

STEP = """
alter vtrim0 dc = {0}
alter vtrim1 dc = {1}
alter vtrim2 dc = {2}
alter vtrim3 dc = {3}
ac lin 1 917meg 917meg
let cgr = real(v(xfe.out_cg))
let cgi = imag(v(xfe.out_cg))
let csr = real(v(xfe.out_cs))
let csi = imag(v(xfe.out_cs))
echo "point {code} $&cgr $&cgi $&csr $&csi"
"""


def control_steps(vdd):
    """One AC point a code, the trim pins driven to 0 or vdd."""
    steps = []
    for code in range(trim.CODES):
        levels = [vdd if code >> bit & 1 else 0.0 for bit in range(4)]
        steps.append(STEP.format(*levels, code=code))
    return "".join(steps)


def sweep():
    vdd = float(environment("SIGNOFF_VDD"))
    body = BODY.replace("STEPS", control_steps(vdd))
    output = run(compose("balance: LNA outputs per trim code", body), "balance")
    points = values(output, "point")
    if sorted(points) != list(range(trim.CODES)) or any(len(point) != 4 for point in points.values()):
        raise DataError(f"the sweep printed codes {sorted(points)}, expected all {trim.CODES} with four numbers")
    return [(complex(p[0], p[1]), complex(p[2], p[3])) for _, p in sorted(points.items())]


def gain_db(value):
    if abs(value) == 0:
        raise DataError("an LNA output gain is zero")
    return 20 * math.log10(abs(value))


def main():
    table = trim.read_table(TABLE)
    gains = sweep()

    # half-path gains as the tester would read them
    def read(code):
        cg, cs = gains[code]
        return gain_db(cg), gain_db(cs)

    chosen = trim.choose_code(read, table)
    imbalances = [trim.imbalance_db(cg, cs) for cg, cs in gains]
    phases = [trim.phase_error_deg(cg, cs) for cg, cs in gains]
    best = trim.best_code(imbalances)
    default = trim.DEFAULT_CODE

    print("note: until the model exists, the half-path gains of the trim are the LNA's own output gains at 917 MHz")
    print("note: the per-code CS gain table is design data from the LNA schematic at tt, since the LNA is not drawn yet")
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
        main()
    except DataError as error:
        print(f"balance: {error}", file=sys.stderr)
        sys.exit(1)
