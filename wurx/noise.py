"""Double-sideband noise figure of the front end, cascaded from .noise runs.

A passive mixer driven by a square LO converts a band at n fLO +- fIF with
the weight (2 / (n pi)) of its static gain, for odd n. Noise ahead of the
mixer at every odd harmonic therefore folds onto the IF with weight 1 / n^2
against the fundamental, and both sidebands of each harmonic count. Noise
that enters from R1 on (R1, switches, OTA, R2) is white or sits at the IF,
so it is taken from a static .noise run at the IF. The signal of a double-sideband figure lies in
both sidebands of the fundamental.
"""

import math
import re
from pathlib import Path

import numpy as np

from wurx.spicedata import DataError

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
CURVES = "Noise Spectral Density Curves"

# per-generator parts that ngspice lists beside each device total
_PART = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_(thermal|1overf|shot|flicker))$")
_DEVICE = re.compile(r"onoise[._](?:[a-z]\.)?(.+)")


def source_noise(resistance, emf_gain):
    """Output noise density of a source resistor at 290 K, V^2/Hz."""
    if resistance <= 0:
        raise DataError("source resistance must be positive")
    return 4 * BOLTZMANN * REFERENCE_KELVIN * resistance * abs(emf_gain) ** 2


def folding_weight(harmonic):
    if harmonic < 1 or harmonic % 2 == 0:
        raise DataError(f"harmonic {harmonic} is not odd")
    return 1.0 / harmonic**2


def read_noise_raw(path):
    """Frequencies and vectors (V/sqrt(Hz)) of an ASCII ngspice noise-curve file."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    text = path.read_text()
    header, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise DataError(f"{path}: no Values section")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):[ \t]*(.*)$", header))
    if fields.get("Plotname", "").strip() != CURVES:
        raise DataError(f"{path}: plot is {fields.get('Plotname')!r}, not the noise curves")
    if fields.get("Flags", "").strip() != "real":
        raise DataError(f"{path}: data is not real")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise DataError(f"{path}: no variable or point count") from None
    names = re.findall(r"(?m)^\t(\d+)\t(\S+)\t\S+$", header.partition("\nVariables:\n")[2])
    if [int(index) for index, _ in names] != list(range(count)):
        raise DataError(f"{path}: variable list does not match its count")
    tokens = body.split()
    if count < 2 or points < 1 or len(tokens) != points * (count + 1):
        raise DataError(f"{path}: {len(tokens)} values for {points} points of {count} variables")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise DataError(f"{path}: {error}") from None
    if not np.array_equal(table[:, 0], np.arange(points)) or not np.all(np.isfinite(table)):
        raise DataError(f"{path}: garbled values")
    vectors = {name: table[:, index + 1] for index, (_, name) in enumerate(names)}
    if names[0][1] != "frequency" or "onoise_spectrum" not in vectors:
        raise DataError(f"{path}: frequency or onoise_spectrum missing")
    return vectors.pop("frequency"), vectors


def device_densities(vectors, tolerance=0.01):
    """Output noise of each device, V^2/Hz, keyed by its instance path.

    The device totals must add up to onoise_spectrum, which catches a file
    whose per-device summary is missing or whose parts were read as totals.
    """
    names = set(vectors)
    devices = {}
    for name, values in vectors.items():
        part = _PART.search(name)
        if part and name[: part.start()] in names:
            continue
        match = _DEVICE.fullmatch(name)
        if not match or name == "onoise_spectrum":
            continue
        if np.any(values < 0):
            raise DataError(f"{name}: negative noise density")
        devices[match[1]] = values**2
    if not devices:
        raise DataError("no device noise in the file; run .noise with a summary")
    total = vectors["onoise_spectrum"] ** 2
    added = sum(devices.values())
    if np.any(np.abs(added - total) > tolerance * total):
        raise DataError("device noise does not add up to onoise_spectrum")
    return devices


def group_densities(devices, groups, rest):
    """Sum device densities by instance-path prefix; the first matching group wins.

    A named group that matches no device fails, since it means a renamed instance.
    """
    sums = {name: 0.0 for name, _ in groups} | {rest: 0.0}
    for device, density in devices.items():
        name = next((name for name, prefixes in groups if device.startswith(prefixes)), rest)
        sums[name] = sums[name] + density
    if empty := [name for name, _ in groups if np.isscalar(sums[name])]:
        raise DataError(f"no device in the groups {', '.join(empty)}")
    return sums


def lna_groups(devices, prefix, parts, rest="lna_rest"):
    """Noise groups of the LNA under `prefix`: its named parts and the rest of it, or one group.

    An extracted LNA has renumbered devices, so where none of the named parts
    is found the whole LNA is one group, "lna". Some parts found and others
    not means a renamed instance, which fails.
    """
    inside = [device for device in devices if device.startswith(prefix)]
    if not inside:
        raise DataError(f"no device under {prefix}")
    found = [name for name, prefixes in parts if any(device.startswith(prefixes) for device in inside)]
    if len(found) == len(parts):
        return list(parts) + [(rest, (prefix,))]
    if not found:
        return [("lna", (prefix,))]
    missing = [name for name, _ in parts if name not in found]
    raise DataError(f"the LNA has its {', '.join(found)} devices but not {', '.join(missing)}")


def dsb_noise_factor(rf_parts, baseband_output, baseband_gain, source="source"):
    """Noise factor, folding factor and each share of the noise factor.

    rf_parts: {part: {odd harmonic: noise density ahead of the mixer at
    n fLO, V^2/Hz}}, every part over the same harmonics 1, 3, ... N. The
    source part holds the 290 K source alone. Above N every harmonic is taken
    at the level of N, which overstates a spectrum that rolls off.
    baseband_output: output noise density at the IF of what follows, V^2/Hz.
    baseband_gain: static voltage gain from where rf_parts are taken to the
    output.
    """
    if source not in rf_parts:
        raise DataError(f"the {source} part is missing")
    harmonics = sorted(rf_parts[source])
    if harmonics != list(range(1, 2 * len(harmonics), 2)):
        raise DataError(f"harmonics {harmonics} are not the odd ones from the fundamental up")
    if any(sorted(part) != harmonics for part in rf_parts.values()):
        raise DataError("parts hold different harmonics")
    values = [density for part in rf_parts.values() for density in part.values()] + [baseband_output]
    if any(not math.isfinite(value) or value < 0 for value in values):
        raise DataError("noise densities must be finite and not negative")
    if not math.isfinite(baseband_gain) or baseband_gain <= 0 or rf_parts[source][1] <= 0:
        raise DataError("source noise and baseband gain must be positive")

    total = {n: sum(part[n] for part in rf_parts.values()) for n in harmonics}
    tail = total[harmonics[-1]] * (math.pi**2 / 8 - sum(map(folding_weight, harmonics)))
    folded = sum(total[n] * folding_weight(n) for n in harmonics[1:]) + tail
    signal = rf_parts[source][1]
    conversion = (2 / math.pi * baseband_gain) ** 2 * 2
    shares = {name: part[1] / signal for name, part in rf_parts.items()}
    shares["folded"] = folded / signal
    shares["backend"] = baseband_output / (conversion * signal)
    return {
        "factor": sum(shares.values()),
        "folding": (total[1] + folded) / total[1],
        "shares": shares,
    }


def figure_db(factor):
    if not math.isfinite(factor) or factor < 1:
        raise DataError(f"noise factor {factor:.4f} is below 1")
    return 10 * math.log10(factor)
