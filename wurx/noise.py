"""Double-sideband noise figure of the front end, cascaded from .noise runs.

A passive mixer driven by a square LO converts a band at n fLO +- fIF with
the weight (2 / (n pi)) of its static gain, for odd n. The LNA's output
noise at every odd harmonic therefore folds onto the IF with weight 1 / n^2
against the fundamental, and both sidebands of each harmonic count. Noise of
the back end (followers, R1, switches, OTA, R2) is white enough that
commutation keeps its spectrum, so a static .noise run of the back end gives
it directly. The signal of a double-sideband figure lies in both sidebands
of the fundamental.
"""

import math

from wurx.spicedata import DataError

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0


def source_noise(resistance, emf_gain):
    """Output noise density of a source resistor at 290 K, V^2/Hz."""
    if resistance <= 0:
        raise DataError("source resistance must be positive")
    return 4 * BOLTZMANN * REFERENCE_KELVIN * resistance * abs(emf_gain) ** 2


def folding_weight(harmonic):
    if harmonic < 1 or harmonic % 2 == 0:
        raise DataError(f"harmonic {harmonic} is not odd")
    return 1.0 / harmonic**2


def dsb_noise_factor(lna_output, source_output, backend_output, backend_gain):
    """Noise factor and its parts.

    lna_output: {odd harmonic: total output noise density of the LNA at
    n fLO, V^2/Hz, source included}; it must hold the fundamental.
    source_output: output noise density due to the source alone at fLO.
    backend_output: output noise density of the back end at the IF with the
    LNA's output impedance noiseless.
    backend_gain: static voltage gain of the back end from the LNA output.
    """
    if 1 not in lna_output:
        raise DataError("the LNA noise at the fundamental is missing")
    values = list(lna_output.values()) + [source_output, backend_output, backend_gain]
    if any(not math.isfinite(value) or value <= 0 for value in values):
        raise DataError("noise densities and gain must be positive and finite")
    conversion = (2 / math.pi * backend_gain) ** 2
    signal = conversion * 2 * source_output
    lna = conversion * 2 * lna_output[1]
    folded = sum(conversion * 2 * density * folding_weight(n) for n, density in lna_output.items() if n != 1)
    total = lna + folded + backend_output
    return {
        "factor": total / signal,
        "lna": lna / signal,
        "folded": folded / signal,
        "backend": backend_output / signal,
    }


def figure_db(factor):
    if factor < 1:
        raise DataError(f"noise factor {factor:.4f} is below 1")
    return 10 * math.log10(factor)
