"""Block fits of the Verilog-A model, its conversion gain against the transistors, and its IIP3."""

import cmath
import math
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from wurx import model  # noqa: E402
from wurx.deck import AC_BODY, compose, environment, expand, run, sense_ports, trim_steps, values  # noqa: E402
from wurx.fourier import gain_db, tone  # noqa: E402
from wurx.gain import IF_FREQUENCY, PERIODS  # noqa: E402
from wurx.spicedata import DataError, read_wrdata  # noqa: E402

RF_FREQUENCY = 917e6
SECOND_TONE = 918e6
LO_FREQUENCY = 915e6
TIA_FREQUENCY = 2e6
SOURCE_OHMS = 50.0
GAIN_AVAILABLE = 1e-3  # -50 dBm
HOLDOUT_CODE = 5
DEFAULT_CODE = 8

# Follower drive amplitudes at the series source, the last one held out of the fit
DRIVES = [0.1, 0.2, 0.4, 0.3]
DRIVE_STOP = 10e-9
DRIVE_PERIODS = 8

# Two-tone levels, available power of each tone. At 0.1 us the model's baseband still carries a
# settling tail near -75 dBc, above the -87 dBc of the product at the lowest level, so these windows start at 0.5 us.
TWO_TONE_DBM = [-50.0, -45.0, -40.0, -35.0]
TWO_TONE_STOP = 1.5e-6
TWO_TONE_START = 0.5e-6

# The gain test's transient is cut from 1.5 to 0.6 us, with one IF period from 0.1 us. Both gains
# move by under 0.005 dB from the conv_gain window (two periods from 0.5 us), and the cut saves
# about 110 s a run. One IF period holds 457.5 LO periods, but the TIA leaves the LO's residue at
# the baseband some 60 dB below the IF tone.
GAIN_STOP = 0.6e-6
GAIN_START = 0.1e-6
GAIN_PERIODS = 1
WINDOW = PERIODS / IF_FREQUENCY

# the 916 MHz product of the 917 and 918 MHz tones
IM3_FREQUENCY = abs(2 * RF_FREQUENCY - SECOND_TONE - LO_FREQUENCY)

# FIT DECK
# The LO pins are held with lo_n high, so the mixer steers i_p to if_n and i_n to if_p.
LO_SQUARE = "xlo lo_p lo_n 0 wurx_lo_source"
LO_HELD = "vlo_p lo_p 0 0\nvlo_n lo_n 0 {vdd}"

# Test sources inside the top: a differential current at the mixer inputs for the TIA, and a
# series source between each LNA output and its follower for the compression. All idle by default.
TEST_SOURCES = """
iinject_p vss i_p DC 0 AC 0
iinject_n vss i_n DC 0 AC 0
vdrive_cg fvf_cg_in out_cg DC 0 SIN(0 0 {frequency})
vdrive_cs fvf_cs_in out_cs DC 0 SIN(0 0 {frequency})
"""

# LNA
LNA_POINT = """
ac lin 1 {frequency} {frequency}
let cg = v(xfe.out_cg) / v(rf_in)
let cs = v(xfe.out_cs) / v(rf_in)
let yin = i(v.xfe.vsense_rf_in) / v(rf_in)
let cgr = real(cg)
let cgi = imag(cg)
let csr = real(cs)
let csi = imag(cs)
let yr = real(yin)
let yi = imag(yin)
echo "lna {code} $&cgr $&cgi $&csr $&csi $&yr $&yi"
"""

# FOLLOWERS
# test_cg leaves the follower on out_cg driving, test_cs the one on out_cs
FOLLOWER_POINT = """
alter {pin} dc = {vdd}
ac lin 1 {frequency} {frequency}
let gm = (i(v.xfe.vsense_{into}) - i(v.xfe.vsense_{other})) / v(xfe.{net})
let gr = real(gm)
let gi = imag(gm)
echo "follower {index} $&gr $&gi"
alter {pin} dc = 0
"""

# TIA
TIA_POINT = """
alter @vrf_emf[acmag] = 0
alter @i.xfe.iinject_p[acmag] = 1e-3
alter @i.xfe.iinject_n[acmag] = 1e-3
alter @i.xfe.iinject_n[acphase] = 180
ac lin 1 {frequency} {frequency}
let z = (v(bb_p) - v(bb_n)) / (i(v.xfe.vsense_{plus}) - i(v.xfe.vsense_{minus}))
let zr = real(z)
let zi = imag(z)
echo "tia 0 $&zr $&zi"
alter @i.xfe.iinject_p[acmag] = 0
alter @i.xfe.iinject_n[acmag] = 0
"""

# FOLLOWER COMPRESSION
# The two followers are driven in antiphase, as the LNA drives them.
DRIVE_POINT = """
alter @v.xfe.vdrive_cg[sin] = [ 0 {amplitude} {frequency} ]
alter @v.xfe.vdrive_cs[sin] = [ 0 {amplitude} {frequency} 0 0 180 ]
tran 10p {stop} 0 10p
wrdata {name} v(xfe.fvf_cg_in) v(xfe.fvf_cs_in) i(v.xfe.vsense_{plus}) i(v.xfe.vsense_{minus})
"""

# TRANSISTOR GAIN
GAIN_CONTROL = """
.control
save v(bb_p) v(bb_n)
tran 10p {stop} 0 20p
wrdata {name} v(bb_p) v(bb_n)
.endc
"""

# MODEL RUNS
MODEL_GAIN = """
ven en_drive 0 {{vdd}}
vrf_emf emf 0 DC 0 SIN(0 {emf} {frequency})
.control
save v(bb_p) v(bb_n)
tran 10p {stop} 0 20p
wrdata model_gain.dat v(bb_p) v(bb_n)
.endc
"""

MODEL_TWO_TONE = """
ven en_drive 0 {{vdd}}
vrf_emf emf emf_mid DC 0 SIN(0 0 {first})
vrf_emf2 emf_mid 0 DC 0 SIN(0 0 {second})
.control
save v(bb_p) v(bb_n)
{steps}
.endc
"""

TWO_TONE_POINT = """
alter @vrf_emf[sin] = [ 0 {emf} {first} ]
alter @vrf_emf2[sin] = [ 0 {emf} {second} ]
tran 10p {stop} 0 20p
wrdata two_tone_{index}.dat v(bb_p) v(bb_n)
"""



def replace_once(text, old, new, what):
    if text.count(old) != 1:
        raise DataError(f"{what}: expected one {old!r} in the deck, found {text.count(old)}")
    return text.replace(old, new)


def extend_top(text, lines):
    """Lines added at the end of the wurx_fe subcircuit."""
    return replace_once(text, "\n.ends wurx_fe", "\n" + lines.strip() + "\n.ends wurx_fe", "the top")


def fit_deck(steps):
    """The fit deck with ammeters at the LNA input and the TIA inputs, and the nets at the TIA."""
    text = expand(AC_BODY)
    text = replace_once(text, LO_SQUARE, LO_HELD, "the LO source")
    text = replace_once(text, "\nxfvf_cg out_cg ", "\nxfvf_cg fvf_cg_in ", "the CG follower")
    text = replace_once(text, "\nxfvf_cs out_cs ", "\nxfvf_cs fvf_cs_in ", "the CS follower")
    text = extend_top(text, TEST_SOURCES.format(frequency=RF_FREQUENCY))
    text, _ = sense_ports(text, "wurx_fe", "wurx_lna", 1)
    text, (plus, minus) = sense_ports(text, "wurx_fe", "wurx_tia", 2)
    return compose("model: block fits of the Verilog-A model", text.replace("STEPS", steps(plus, minus))), plus, minus


def fit_steps(vdd, plus, minus):
    steps = []
    for code in range(model.CODES):
        steps.append(trim_steps(code, vdd) + LNA_POINT.format(code=code, frequency=RF_FREQUENCY))
    steps.append(trim_steps(DEFAULT_CODE, vdd))

    # held with lo_n high, i_p reaches the TIA at if_n and i_n at if_p
    steps.append(FOLLOWER_POINT.format(pin="vtest_cg", vdd=vdd, frequency=RF_FREQUENCY, into=minus, other=plus, net="out_cg", index=0))
    steps.append(FOLLOWER_POINT.format(pin="vtest_cs", vdd=vdd, frequency=RF_FREQUENCY, into=plus, other=minus, net="out_cs", index=1))
    steps.append(TIA_POINT.format(frequency=TIA_FREQUENCY, plus=plus, minus=minus))

    steps.append(f"save xfe.fvf_cg_in xfe.fvf_cs_in v.xfe.vsense_{plus}#branch v.xfe.vsense_{minus}#branch")
    for index, amplitude in enumerate(DRIVES):
        steps.append(
            DRIVE_POINT.format(
                amplitude=amplitude, frequency=RF_FREQUENCY, stop=DRIVE_STOP, name=f"drive_{index}.dat", plus=plus, minus=minus
            )
        )
    return "".join(steps)


def complex_points(output, name, width, indices):
    found = values(output, name)
    if sorted(found) != sorted(indices) or any(len(point) != width for point in found.values()):
        raise DataError(f"the run printed {name} for {sorted(found)}, expected {sorted(indices)} with {width} numbers")
    return {index: [complex(point[k], point[k + 1]) for k in range(0, width, 2)] for index, point in found.items()}


def follower_drive(folder, index):
    """Fundamentals of each follower's input voltage and of its current into the TIA, at one drive."""
    time_points, (cg_in, cs_in, into_plus, into_minus) = read_wrdata(folder / f"drive_{index}.dat", 4)
    start = DRIVE_STOP - DRIVE_PERIODS / RF_FREQUENCY
    harmonic = [tone(time_points, record, RF_FREQUENCY, start, DRIVE_PERIODS) for record in (cg_in, cs_in, into_plus, into_minus)]
    # CG follower into if_n, CS follower into if_p
    return {"cg": (abs(harmonic[0]), abs(harmonic[3])), "cs": (abs(harmonic[1]), abs(harmonic[2]))}


def baseband_amplitude(path):
    time_points, (positive, negative) = read_wrdata(path, 2)
    return abs(tone(time_points, positive - negative, IF_FREQUENCY, GAIN_START, GAIN_PERIODS))


def whole_periods(frequency):
    periods = WINDOW * frequency
    if abs(periods - round(periods)) > 1e-6:
        raise DataError(f"the {WINDOW:g} s window holds no whole number of periods at {frequency:g} Hz")
    return round(periods)


def dbv(amplitude):
    if not abs(amplitude) > 0:
        raise DataError(f"a baseband amplitude of {amplitude}")
    return 20 * math.log10(abs(amplitude))


def dbm(available):
    return 10 * math.log10(available**2 / (2 * SOURCE_OHMS) / 1e-3)


def available_volts(level_dbm):
    return math.sqrt(2 * SOURCE_OHMS * 1e-3 * 10 ** (level_dbm / 10))


def main(vdd, folder):
    started = time.monotonic()

    # TRANSISTOR FITS
    text, plus, minus = fit_deck(lambda plus, minus: fit_steps(vdd, plus, minus))
    output = run(text, "model_fits", folder)
    vcm = values(output, "vcm")
    if list(vcm) != [0] or len(vcm[0]) != 1:
        raise DataError("the run printed no vcm")
    vcm = vcm[0][0]
    lna = complex_points(output, "lna", 6, range(model.CODES))
    followers = complex_points(output, "follower", 2, [0, 1])
    transimpedance = complex_points(output, "tia", 2, [0])[0][0]

    cg_gains = {code: lna[code][0] for code in range(model.CODES)}
    cs_gains = {code: lna[code][1] for code in range(model.CODES)}
    admittance = lna[DEFAULT_CODE][2]
    fitted = [code for code in range(model.CODES) if code != HOLDOUT_CODE]
    lna_card = model.lna_parameters({code: cg_gains[code] for code in fitted}, {code: cs_gains[code] for code in fitted}, admittance)

    holdout = {}
    for path, gains in (("cg", cg_gains), ("cs", cs_gains)):
        terms = model.fit_half_path({code: gains[code] for code in fitted})
        ratio = model.half_path_gain(terms, HOLDOUT_CODE) / gains[HOLDOUT_CODE]
        holdout[path] = (20 * math.log10(abs(ratio)), math.degrees(cmath.phase(ratio)))

    drives = [follower_drive(folder, index) for index in range(len(DRIVES))]
    compression = {}
    for path in ("cg", "cs"):
        voltages = [drive[path][0] for drive in drives]
        currents = [drive[path][1] for drive in drives]
        gm_abs = abs(followers[0 if path == "cg" else 1][0])
        i_max = model.fit_compression(voltages[:-1], currents[:-1], gm_abs)
        compression[path] = (i_max, model.compression_error_db(voltages, currents, gm_abs, i_max, len(DRIVES) - 1))

    parameters = {
        "lna": lna_card,
        "fvf_cg": model.follower_parameters(followers[0][0], compression["cg"][0]),
        "fvf_cs": model.follower_parameters(followers[1][0], compression["cs"][0]),
        "mixer": model.mixer_parameters(vdd),
        "tia": model.tia_parameters(transimpedance, TIA_FREQUENCY, vcm),
    }

    # MODEL GAIN
    body = MODEL_GAIN.format(emf=2 * GAIN_AVAILABLE, frequency=RF_FREQUENCY, stop=GAIN_STOP)
    run(model.model_deck("model: conversion gain of the model", parameters, body, vdd, LO_FREQUENCY), "model_gain", folder)
    model_gain = gain_db(baseband_amplitude(folder / "model_gain.dat"), GAIN_AVAILABLE)

    # TWO TONES
    steps = "".join(
        TWO_TONE_POINT.format(emf=2 * available_volts(level), first=RF_FREQUENCY, second=SECOND_TONE, stop=TWO_TONE_STOP, index=index)
        for index, level in enumerate(TWO_TONE_DBM)
    )
    body = MODEL_TWO_TONE.format(first=RF_FREQUENCY, second=SECOND_TONE, steps=steps)
    run(model.model_deck("model: two-tone test of the model", parameters, body, vdd, LO_FREQUENCY), "model_two_tone", folder)
    fundamentals = []
    products = []
    for index in range(len(TWO_TONE_DBM)):
        time_points, (positive, negative) = read_wrdata(folder / f"two_tone_{index}.dat", 2)
        record = positive - negative
        fundamentals.append(dbv(tone(time_points, record, IF_FREQUENCY, TWO_TONE_START, whole_periods(IF_FREQUENCY))))
        products.append(dbv(tone(time_points, record, IM3_FREQUENCY, TWO_TONE_START, whole_periods(IM3_FREQUENCY))))
    slope, fundamental_slope, iip3 = model.two_tone_intercept(TWO_TONE_DBM, fundamentals, products)
    with open(folder / "two_tone.csv", "w") as table:
        table.write("available_dbm,fundamental_dbv,im3_dbv\n")
        for row in zip(TWO_TONE_DBM, fundamentals, products):
            table.write(",".join(f"{value:.4f}" for value in row) + "\n")

    # TRANSISTOR GAIN
    conv_gain = (Path(__file__).resolve().parent / "conv_gain.sp").read_text()
    circuit = conv_gain.split("\n.control", 1)[0].split("\n", 1)[1]
    text = compose("model: the gain test on the transistors", circuit + GAIN_CONTROL.format(stop=GAIN_STOP, name="transistor_gain.dat"))
    run(text, "transistor_gain", folder)
    transistor_gain = gain_db(baseband_amplitude(folder / "transistor_gain.dat"), GAIN_AVAILABLE)

    # FIGURES
    print("note: the model's parameters come from block runs of the transistors at this corner, with the extracted LNA")
    print(f"note: both gains are the conv_gain test on a {1e6 * GAIN_STOP:g} us record, with "
          f"{GAIN_PERIODS} IF period ({1e6 * GAIN_PERIODS / IF_FREQUENCY:g} us) from {1e6 * GAIN_START:g} us")
    print(f"gain_error_db = {abs(model_gain - transistor_gain):.4f}")
    print(f"model_gain_db = {model_gain:.4f}")
    print(f"transistor_gain_db = {transistor_gain:.4f}")
    print(f"iip3_dbm = {iip3:.3f}")
    print(f"im3_slope = {slope:.4f}")
    print(f"fundamental_slope = {fundamental_slope:.4f}")
    for path in ("cg", "cs"):
        print(f"lna_{path}_code8_db = {20 * math.log10(abs((cg_gains if path == 'cg' else cs_gains)[DEFAULT_CODE])):.4f}")
        print(f"lna_{path}_code8_deg = {math.degrees(cmath.phase((cg_gains if path == 'cg' else cs_gains)[DEFAULT_CODE])):.3f}")
        print(f"lna_{path}_holdout_error_db = {holdout[path][0]:.4f}")
        print(f"lna_{path}_holdout_error_deg = {holdout[path][1]:.3f}")
    print(f"lna_g_in_ms = {1e3 * admittance.real:.4f}")
    print(f"lna_b_in_ms = {1e3 * admittance.imag:.4f}")
    for index, path in enumerate(("cg", "cs")):
        gm = followers[index][0]
        print(f"fvf_{path}_gm_ms = {1e3 * abs(gm):.4f}")
        print(f"fvf_{path}_gm_deg = {math.degrees(cmath.phase(gm)):.3f}")
        print(f"fvf_{path}_i_max_ma = {1e3 * compression[path][0]:.4f}")
        print(f"fvf_{path}_holdout_error_db = {compression[path][1]:.4f}")
    print(f"tia_r2_ohm = {parameters['tia']['r2']:.2f}")
    print(f"tia_c2_pf = {1e12 * parameters['tia']['c2']:.4f}")
    print(f"tia_vcm_v = {vcm:.4f}")
    print(f"mixer_v_lo_v = {parameters['mixer']['v_lo']:.4f}")
    print(f"bench_time_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main(float(environment("SIGNOFF_VDD")), Path(environment("SIGNOFF_DIR")))
    except DataError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
