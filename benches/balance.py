"""Balance of the LNA outputs at 917 MHz and the trim of its CS load, one mismatch sample.

With --table it prints instead the model's CS-only reading at every code, for
the per-code table of the trim procedure (python3 -m wurx.cs_table).
"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from wurx import trim  # noqa: E402
from wurx.deck import AC_BODY, Session, compose, environment, expand, run, sense_ports, trim_steps, values  # noqa: E402
from wurx.fourier import gain_db, tone  # noqa: E402
from wurx.gain import IF_FREQUENCY  # noqa: E402
from wurx.model import follower_parameters, lna_parameters, mixer_parameters, model_deck, tia_parameters  # noqa: E402
from wurx.spicedata import DataError, read_wrdata  # noqa: E402

TABLE = Path(__file__).resolve().parents[1] / "wurx" / "data" / "cs_gain_table.csv"
MODES = ("cg_only", "cs_only")
PINS = {"cg_only": "vtest_cg", "cs_only": "vtest_cs"}

# The follower's compression current is held at its 1 mA bias. At -50 dBm the follower
# carries some 15 uA of signal, so the readings do not depend on it.
FOLLOWER_CURRENT_MAX = 1e-3

# MODEL TRANSIENT
# One IF period from 0.1 us, a 0.6 us record, as in the model bench's gain test
AVAILABLE = 1e-3  # V peak, -50 dBm
WINDOW_START = 0.1e-6
READING_PERIODS = 1
STEP = 20e-12

# TRANSISTOR RUN
# BOTH FOLLOWERS ACTIVE
SWEEP = """
ac lin 1 917meg 917meg
{echo}"""

# ONE TEST MODE
# The current into one TIA input through the mute switch, R1 and the mixer. The LO sources sit at
# their initial levels in AC, so the buffers hold lo_sw_n high and the mixer steers i_p to if_n.
FOLLOWER = """
alter {pin} dc = {vdd}
ac lin 1 917meg 917meg
{echo}alter {pin} dc = 0
"""

# TIA
# A differential current at the mixer side of the TIA ammeters, the RF source off and the mixer held
INJECTION = """
iinject_{plus} 0 {plus} dc 0 ac 0
iinject_{minus} {minus} 0 dc 0 ac 0
"""
TIA = """
alter @vrf_emf[acmag] = 0
alter @i.xfe.iinject_{plus}[acmag] = 1u
alter @i.xfe.iinject_{minus}[acmag] = 1u
ac lin 1 {frequency} {frequency}
{echo}"""

# MODEL RUN
# 2 mV peak EMF behind 50 ohm is 1 mV peak available, -50 dBm
MODEL_BODY = """
ven en_drive 0 {vdd}
vrf_emf emf 0 DC 0 SIN(0 2m 917e6)
.option noinit
"""

MODEL_READING = """
alter {pin} dc = {vdd}
tran {step} {stop} 0 {step}
wrdata {name} v(bb_p) v(bb_n)
alter {pin} dc = 0
destroy all
"""



def echo_complex(name, index, expressions):
    """Control lines that print `name index re im ...` for complex expressions."""
    lines = []
    fields = []
    for number, expression in enumerate(expressions):
        lines += [f"let re{number} = real({expression})", f"let im{number} = imag({expression})"]
        fields += [f"$&re{number}", f"$&im{number}"]
    lines.append(f'echo "{name} {index} {" ".join(fields)}"')
    return "\n".join(lines) + "\n"


def sweep_steps(vdd):
    """The LNA outputs, v(rf_in) and the current into rf_in at every code."""
    expressions = ["v(xfe.out_cg)", "v(xfe.out_cs)", "v(rf_in)", "i(v.xfe.vsense_rf_in)"]
    steps = [
        trim_steps(code, vdd) + SWEEP.format(echo=echo_complex("point", code, expressions))
        for code in range(trim.CODES)
    ]
    return "".join(steps)


def follower_steps(vdd, plus, minus, code=trim.DEFAULT_CODE):
    """Test-mode currents into the held TIA input, over the follower's input, at one code."""
    held = {"cg_only": (minus, "out_cg"), "cs_only": (plus, "out_cs")}
    steps = trim_steps(code, vdd)
    for mode in MODES:
        net, output = held[mode]
        echo = echo_complex(mode, code, [f"i(v.xfe.vsense_{net})", f"v(xfe.{output})"])
        steps += FOLLOWER.format(pin=PINS[mode], vdd=vdd, echo=echo)
    return steps


def tia_steps(plus, minus):
    """The TIA's differential output over the differential current into its inputs."""
    echo = echo_complex("tia", 0, ["v(bb_p) - v(bb_n)", f"i(v.xfe.vsense_{plus}) - i(v.xfe.vsense_{minus})"])
    return TIA.format(plus=plus, minus=minus, frequency=IF_FREQUENCY, echo=echo)


def add_to_subckt(text, subckt, lines):
    """Put lines at the end of the one definition of `subckt`."""
    ends = re.compile(rf"^\.ends\s+{re.escape(subckt)}\s*$", re.IGNORECASE | re.MULTILINE)
    found = ends.findall(text)
    if len(found) != 1:
        raise DataError(f"{len(found)} ends of {subckt}, expected one")
    return ends.sub(lambda match: lines.strip() + "\n" + match.group(0), text)


def transistor_deck(title, vdd):
    """The front end with ammeters at rf_in and the TIA inputs, and the current sources of the TIA step."""
    body, (plus, minus) = sense_ports(expand(AC_BODY), "wurx_fe", "wurx_tia", 2)
    body, _ = sense_ports(body, "wurx_fe", "wurx_lna", 1)
    body = add_to_subckt(body, "wurx_fe", INJECTION.format(plus=plus, minus=minus))
    steps = sweep_steps(vdd) + follower_steps(vdd, plus, minus) + tia_steps(plus, minus)
    return compose(title, body.replace("STEPS", steps))


def points(output, name, width, codes):
    """Complex values printed as `name code re im ...` for exactly these codes."""
    found = values(output, name)
    if sorted(found) != sorted(codes) or any(len(point) != width for point in found.values()):
        raise DataError(f"the run printed {name} for codes {sorted(found)}, expected {sorted(codes)} with {width} numbers")
    return {code: [complex(point[index], point[index + 1]) for index in range(0, width, 2)] for code, point in found.items()}


def level(output, name):
    """A real value printed once as `name 0 value`."""
    found = values(output, name)
    if list(found) != [0] or len(found[0]) != 1 or not math.isfinite(found[0][0]):
        raise DataError(f"the run printed {name} as {found}, expected one number")
    return found[0][0]


def ratio(numerator, denominator, what):
    parts = [numerator.real, numerator.imag, denominator.real, denominator.imag]
    if numerator == 0 or denominator == 0 or not all(map(math.isfinite, parts)):
        raise DataError(f"{what} is {numerator} over {denominator}")
    return numerator / denominator


def transistor_figures(output, vdd):
    """LNA outputs per code and the model's parameters, from the transistor run's output."""
    sweep = points(output, "point", 8, range(trim.CODES))
    followers = {mode: points(output, mode, 4, [trim.DEFAULT_CODE])[trim.DEFAULT_CODE] for mode in MODES}
    tia_output, tia_input = points(output, "tia", 4, [0])[0]
    vcm = level(output, "vcm")

    outputs = {code: (sweep[code][0], sweep[code][1]) for code in range(trim.CODES)}
    cg_gains = {code: ratio(sweep[code][0], sweep[code][2], f"out_cg at code {code}") for code in range(trim.CODES)}
    cs_gains = {code: ratio(sweep[code][1], sweep[code][2], f"out_cs at code {code}") for code in range(trim.CODES)}
    default = sweep[trim.DEFAULT_CODE]
    parameters = {
        "lna": lna_parameters(cg_gains, cs_gains, ratio(default[3], default[2], "the input admittance")),
        "fvf_cg": follower_parameters(ratio(*followers["cg_only"], "the CG follower"), FOLLOWER_CURRENT_MAX),
        "fvf_cs": follower_parameters(ratio(*followers["cs_only"], "the CS follower"), FOLLOWER_CURRENT_MAX),
        "mixer": mixer_parameters(vdd),
        "tia": tia_parameters(ratio(tia_output, tia_input, "the TIA"), IF_FREQUENCY, vcm),
    }
    return outputs, parameters


def baseband_db(path, start):
    """The 2 MHz amplitude of bb_p - bb_n in a wrdata file, in dB against the available input."""
    time, (positive, negative) = read_wrdata(path, 2)
    amplitude = abs(tone(time, positive - negative, IF_FREQUENCY, start, READING_PERIODS))
    return float(gain_db(amplitude, AVAILABLE))


def model_steps(code, mode, vdd, name):
    stop = WINDOW_START + READING_PERIODS / IF_FREQUENCY
    return trim_steps(code, vdd) + MODEL_READING.format(
        pin=PINS[mode], vdd=vdd, step=STEP, stop=stop, name=name
    )


class ModelReader:
    """Half-path readings of the model at the baseband outputs, each code read once."""

    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.readings = {}

    def reading(self, code, mode):
        name = f"model_{mode}_code{code}.dat"
        path = self.session.deck_path.parent / name
        self.session.command(model_steps(code, mode, self.vdd, name))
        gain = baseband_db(path, WINDOW_START)

        # each record is some 4 MB, and 150 samples run in one CI job
        path.unlink()
        return gain

    def __call__(self, code):
        if code not in self.readings:
            self.readings[code] = tuple(self.reading(code, mode) for mode in MODES)
        return self.readings[code]


def sample(name, vdd):
    """The transistor run of this sample, then a model session on its figures."""
    output = run(transistor_deck(f"{name}: LNA outputs per trim code and the blocks the model takes", vdd), name)
    outputs, parameters = transistor_figures(output, vdd)
    session = Session(model_deck(f"{name}: model on the sample's figures", parameters, MODEL_BODY, vdd), f"{name}_model")
    return outputs, session


def table_main(vdd):
    _, session = sample("trim_table", vdd)
    with session:
        reader = ModelReader(session, vdd)
        table = [reader.reading(code, "cs_only") for code in range(trim.CODES)]
    for code, reading in enumerate(table):
        print(f"cs_read_code{code}_db = {reading:.5f}")


def main(vdd):
    table = trim.read_table(TABLE)
    outputs, session = sample("balance", vdd)
    with session:
        read = ModelReader(session, vdd)
        chosen = trim.choose_code(read, table)
    readings = read.readings

    imbalances = [trim.imbalance_db(*outputs[code]) for code in range(trim.CODES)]
    phases = [trim.phase_error_deg(*outputs[code]) for code in range(trim.CODES)]
    best = trim.best_code(imbalances)
    default = trim.DEFAULT_CODE

    print(
        "note: the trim reads the CG-only and CS-only gains at the baseband outputs of the model, with this "
        "sample's LNA, followers and TIA from the transistor run; the rows judge the extracted LNA's outputs in that run"
    )
    print("note: the per-code CS gain table is design data, the model's CS-only reading at tt")
    print(f"read_codes = {len(readings)}")
    print(f"read_gap_db = {readings[default][0] - readings[default][1]:.4f}")
    print(f"chosen_code = {chosen}")
    print(f"best_code = {best}")
    print(f"code_error = {abs(chosen - best)}")
    print(f"edge_codes = {trim.edge_distance(best)}")
    print(f"chosen_edge_codes = {trim.edge_distance(chosen)}")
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
