"""Parameters of the Verilog-A model (model/wurx_fe.va) and their fits from block runs.

The modules take their parameters from .model cards that a bench writes:
wurx_lna_fit, wurx_fvf_cg_fit, wurx_fvf_cs_fit, wurx_mixer_fit and wurx_tia_fit.
"""

import math

import numpy as np

from wurx.spicedata import DataError

CODES = 16
FLAT_RISE = math.log(1.001)  # largest gain step with the drive still taken as flat
BITS = 4
F0 = 917e6

MODULES = {
    "lna": ("wurx_lna_fit", "wurx_lna_model"),
    "fvf_cg": ("wurx_fvf_cg_fit", "wurx_fvf_model"),
    "fvf_cs": ("wurx_fvf_cs_fit", "wurx_fvf_model"),
    "mixer": ("wurx_mixer_fit", "wurx_mixer_model"),
    "tia": ("wurx_tia_fit", "wurx_tia_model"),
}

# HELD FIXED
# Parameters that no block run sets. The OTA's gain and pole only shape the inversion of the
# measured transimpedance, and C1 is the drawn 1.8 pF of each TIA input.
FIXED = {
    "mixer": {"sharpness": 10.0, "r_sense": 1.0},
    "tia": {"gain": 1e3, "pole": 200e3, "c1": 1.8e-12, "swing": 0.8},
}


def bits(code):
    """Trim bits b0 to b3 of a code; trim0 is the LSB."""
    if not 0 <= code < CODES or int(code) != code:
        raise DataError(f"code {code} out of range")
    return [code >> bit & 1 for bit in range(BITS)]


def finite_complex(value, what):
    value = complex(value)
    if not (math.isfinite(value.real) and math.isfinite(value.imag)) or value == 0:
        raise DataError(f"{what} is {value}")
    return value


# LNA HALF-PATHS
def fit_half_path(gains):
    """Admittance terms y0 to y4 of one half-path from its gains at some codes.

    `gains` maps code to complex gain. The model's half-path gain is
    1 / (y0 + b0 y1 + b1 y2 + b2 y3 + b3 y4), so 1 / G is fitted by linear
    least squares. At least five codes that span every bit are needed.
    """
    codes = sorted(gains)
    if len(codes) < BITS + 1:
        raise DataError(f"a half-path fit needs at least {BITS + 1} codes, got {len(codes)}")
    matrix = np.array([[1.0] + bits(code) for code in codes])
    inverse = np.array([1 / finite_complex(gains[code], f"the gain at code {code}") for code in codes])
    if np.linalg.matrix_rank(matrix) < BITS + 1:
        raise DataError(f"codes {codes} do not set every bit apart")
    terms, _, _, _ = np.linalg.lstsq(matrix.astype(complex), inverse, rcond=None)
    return [complex(term) for term in terms]


def half_path_gain(terms, code):
    if len(terms) != BITS + 1:
        raise DataError(f"a half-path needs {BITS + 1} terms")
    admittance = terms[0] + sum(bit * term for bit, term in zip(bits(code), terms[1:]))
    return 1 / finite_complex(admittance, f"the half-path admittance at code {code}")


def half_path_parameters(prefix, terms):
    values = {}
    for index, term in enumerate(terms):
        values[f"{prefix}_y{index}_re"] = term.real
        values[f"{prefix}_y{index}_im"] = term.imag
    return values


def lna_parameters(cg_gains, cs_gains, input_admittance, frequency=F0):
    """The LNA card from the per-code half-path gains (against v(rf_in)) and the input admittance."""
    admittance = finite_complex(input_admittance, "the input admittance")
    values = {"f0": F0, "g_in": admittance.real, "c_in": admittance.imag / (2 * math.pi * frequency)}
    values.update(half_path_parameters("cg", fit_half_path(cg_gains)))
    values.update(half_path_parameters("cs", fit_half_path(cs_gains)))
    return values


# FOLLOWERS
def follower_parameters(transconductance, current_max):
    """A follower card from its complex transconductance at f0 and its compression current."""
    gm = finite_complex(transconductance, "the follower transconductance")
    if not current_max > 0 or not math.isfinite(current_max):
        raise DataError(f"the compression current is {current_max}")
    return {"f0": F0, "gm_re": gm.real, "gm_im": gm.imag, "i_max": current_max}


# FOLLOWER COMPRESSION
# The model's follower gives i_max tanh(gm v / i_max). Driven by A cos(wt), its fundamental is
# i_max F(|gm| A / i_max), with F(x) the fundamental of tanh(x cos(wt)).
PHASES = np.linspace(0, 2 * np.pi, 512, endpoint=False)


def tanh_fundamental(x):
    x = np.asarray(x, dtype=float)
    return 2 * np.mean(np.tanh(np.multiply.outer(x, np.cos(PHASES))) * np.cos(PHASES), axis=-1)


def compressed_current(amplitude, gm_abs, current_max):
    """Fundamental of the model's follower current for a drive of this amplitude."""
    return current_max * tanh_fundamental(gm_abs * np.asarray(amplitude, dtype=float) / current_max)


def fit_compression(amplitudes, currents, gm_abs):
    """i_max of the tanh follower from the fundamentals of its input voltage and output current.

    |gm| is the small-signal value. The fit works on each reading's gain against that of the
    least drive, so an error that scales with the drive (a start-up transient in the window)
    drops out. Needs at least three distinct amplitudes, with the gain falling by at least 1 %
    from the least drive to the greatest.
    """
    from scipy.optimize import least_squares

    amplitudes = np.asarray(amplitudes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if amplitudes.shape != currents.shape or amplitudes.ndim != 1 or amplitudes.size < 3:
        raise DataError("a compression fit needs at least three amplitudes, each with its current")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(currents))) or np.any(amplitudes <= 0) or np.any(currents <= 0):
        raise DataError("the compression readings hold a value that is not a positive number")
    if not math.isfinite(gm_abs) or gm_abs <= 0:
        raise DataError(f"the follower transconductance is {gm_abs}")
    if len(set(amplitudes)) != amplitudes.size:
        raise DataError("the compression readings repeat an amplitude")
    order = np.argsort(amplitudes)
    amplitudes, currents = amplitudes[order], currents[order]
    measured = np.log(currents / amplitudes / (currents[0] / amplitudes[0]))
    if measured[-1] > math.log(0.99):
        raise DataError(f"the follower compresses by {100 * (1 - math.exp(measured[-1])):.2f} % over the drives, too little to fit")
    # A rise of a few hundredths of a percent between the two least drives is the flat part of the
    # curve at the reading's resolution; a larger one is expansion, which a tanh cannot follow.
    if np.any(np.diff(measured) > FLAT_RISE):
        raise DataError("the follower's gain rises with the drive, which a tanh cannot follow")

    def relative(current_max):
        gain = compressed_current(amplitudes, gm_abs, current_max) / amplitudes
        return np.log(gain / gain[0])

    def residual(logs):
        return (relative(math.exp(logs[0])) - measured)[1:]

    result = least_squares(residual, [math.log(currents[-1])], method="lm")
    if not result.success:
        raise DataError(f"the compression fit failed: {result.message}")
    return float(math.exp(result.x[0]))


def compression_error_db(amplitudes, currents, gm_abs, current_max, index):
    """Error of the fitted follower at one reading, in dB, on its gain against that of the least drive."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    least = int(np.argmin(amplitudes))
    model_gain = compressed_current(amplitudes, gm_abs, current_max) / amplitudes
    measured_gain = currents / amplitudes
    return float(20 * np.log10(model_gain[index] / model_gain[least] / (measured_gain[index] / measured_gain[least])))


# TWO TONES
def two_tone_intercept(available_dbm, fundamental_dbv, im3_dbv, tolerance=0.3):
    """Slope of the third-order product, slope of the fundamental and IIP3 in dBm from a two-tone sweep.

    Levels are the available power of each tone; the two outputs are in dBV at the same
    points. The product must rise 3 dB for each dB of the fundamental within the tolerance,
    and the intercept is the mean over the levels of P + (fundamental - product) / 2.
    """
    levels = np.asarray(available_dbm, dtype=float)
    fundamental = np.asarray(fundamental_dbv, dtype=float)
    product = np.asarray(im3_dbv, dtype=float)
    if not levels.shape == fundamental.shape == product.shape or levels.ndim != 1 or levels.size < 3:
        raise DataError("a two-tone sweep needs at least three levels, each with its fundamental and product")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(fundamental)) and np.all(np.isfinite(product))):
        raise DataError("the two-tone readings hold a value that is not finite")
    if len(set(levels)) != levels.size:
        raise DataError("the two-tone levels repeat")
    fundamental_slope = float(np.polyfit(levels, fundamental, 1)[0])
    product_slope = float(np.polyfit(levels, product, 1)[0])
    if abs(fundamental_slope - 1) > tolerance / 3:
        raise DataError(f"the fundamental rises {fundamental_slope:.3f} dB a dB, so the output is compressed")
    if abs(product_slope / fundamental_slope - 3) > tolerance:
        raise DataError(f"the third-order product rises {product_slope:.3f} dB a dB, not 3 to 1")
    return product_slope, fundamental_slope, float(np.mean(levels + (fundamental - product) / 2))


# TIA
def tia_transimpedance(r2, c2, frequency, gain=FIXED["tia"]["gain"], pole=FIXED["tia"]["pole"], c1=FIXED["tia"]["c1"]):
    """(out_p - out_n) / (current into if_p - current into if_n) of the model's TIA."""
    s = 2j * math.pi * frequency
    ota = gain / (1 + s / (2 * math.pi * pole))
    feedback = 1 / r2 + s * c2
    return -1 / (feedback * (1 + 1 / ota) + s * c1 / ota)


def fit_tia(transimpedance, frequency, gain=FIXED["tia"]["gain"], pole=FIXED["tia"]["pole"], c1=FIXED["tia"]["c1"]):
    """R2 and C2 that give the measured transimpedance at one frequency, the OTA held fixed."""
    z = finite_complex(transimpedance, "the transimpedance")
    if not frequency > 0:
        raise DataError(f"frequency {frequency}")
    s = 2j * math.pi * frequency
    ota = gain / (1 + s / (2 * math.pi * pole))
    feedback = (-1 / z - s * c1 / ota) / (1 + 1 / ota)
    if feedback.real <= 0 or feedback.imag < 0:
        raise DataError(f"a transimpedance of {z:.4g} ohm has no passive R2 and C2")
    return 1 / feedback.real, feedback.imag / s.imag


def tia_parameters(transimpedance, frequency, vcm):
    r2, c2 = fit_tia(transimpedance, frequency)
    values = dict(FIXED["tia"])
    values.update({"r2": r2, "c2": c2, "vcm": vcm})
    return values


def mixer_parameters(lo_amplitude):
    if not lo_amplitude > 0:
        raise DataError(f"LO amplitude {lo_amplitude}")
    values = dict(FIXED["mixer"])
    values["v_lo"] = lo_amplitude
    return values


# CARDS
def cards(parameters):
    """.model lines for every module; `parameters` maps lna, fvf_cg, fvf_cs, mixer, tia to values."""
    missing = sorted(set(MODULES) - set(parameters))
    extra = sorted(set(parameters) - set(MODULES))
    if missing or extra:
        raise DataError(f"model parameters missing {missing}, unknown {extra}")
    lines = []
    for block, (name, module) in MODULES.items():
        values = parameters[block]
        for key, value in values.items():
            if not math.isfinite(value):
                raise DataError(f"{block}.{key} is {value}")
        fields = " ".join(f"{key}={value:.9g}" for key, value in values.items())
        lines.append(f".model {name} {module} {fields}")
    return "\n".join(lines) + "\n"


# DECKS
# The model sits in the bench surroundings of the transistors, with the LO source replaced by
# a sine of the same frequency and peak-to-peak swing, because the model's mixer takes tanh of it.
LO_SQUARE = "xlo lo_p lo_n 0 wurx_lo_source"
LO_SINE = """vlo_p lo_p 0 SIN({{vdd / 2}} {{vdd / 2}} {frequency})
vlo_n lo_n 0 SIN({{vdd / 2}} {{-vdd / 2}} {frequency})"""
MODEL_TOP = (
    "xfe rf_in lo_p lo_n bb_p bb_n iref en trim0 trim1 trim2 trim3 test_cg test_cs "
    "vdd_rf vdd_bb vdd_lo 0 wurx_fe_model"
)


def model_deck(title, parameters, body, vdd, lo_frequency=915e6):
    """A deck of the model in the bench surroundings; `body` drives en and emf and holds the control lines.

    It needs no device models, so it takes no corner header: the corner enters through the
    fitted parameters and vdd.
    """
    from wurx.deck import expand

    surroundings = expand(".include benches/surroundings.spice")
    if surroundings.count(LO_SQUARE) != 1:
        raise DataError("the bench surroundings have no single LO source line to replace")
    surroundings = surroundings.replace(LO_SQUARE, LO_SINE.format(frequency=lo_frequency))
    model = expand(".include model/wurx_fe_model.spice")
    return f"{title}\n.param vdd={vdd}\n{cards(parameters)}{model}\n{surroundings}\n{MODEL_TOP}\n{expand(body)}\n.end\n"
