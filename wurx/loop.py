"""Loop gain and phase margin from two injections at one break.

The loop is broken between a driving node x and a loading node y. Run 1 puts
a series source v(y) - v(x) = 1 in the break and gives vx. Run 2 injects a
unit current into x with the series source at zero and gives i2, the current
from x to y. Middlebrook's double injection then gives the loop gain

    Tv = -vx / (1 + vx),   Ti = (1 - i2) / i2,   T = (Tv Ti - 1) / (Tv + Ti + 2)

which is positive at low frequency for negative feedback.

Files that share a label are loads or states of one loop, and the worst margin
stands for it. With --least, the worst of all the labelled loops is printed
once more without a label.
"""

import sys

import numpy as np

from wurx.spicedata import DataError, read_wrdata


def loop_gain(vx, i2):
    vx = np.asarray(vx, dtype=complex)
    i2 = np.asarray(i2, dtype=complex)
    if np.any(i2 == 0) or np.any(vx == -1):
        raise DataError("injection result is singular")
    voltage_ratio = -vx / (1 + vx)
    current_ratio = (1 - i2) / i2
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, gain):
    """Worst phase margin over every unity crossing of |T|.

    Returns (margin in degrees, crossover frequency, low-frequency gain in dB).
    The phase is unwrapped from the lowest frequency, where a negative-feedback
    loop starts near 0 degrees.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.size != gain.size:
        raise DataError("loop data too short or mismatched")
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise DataError(f"loop gain starts at {phase[0]:.0f} deg: positive feedback or a wrong sign")
    crossings = np.nonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))[0]
    if crossings.size == 0:
        raise DataError("loop gain never crosses 0 dB from above in the sweep")
    margins = []
    for index in crossings:
        share = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
        log_f = np.log10(frequency[index]) + share * (np.log10(frequency[index + 1]) - np.log10(frequency[index]))
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append((180 + crossing_phase, 10 ** log_f))
    margin, crossover = min(margins)
    return margin, crossover, magnitude_db[0]


def main(arguments):
    least = arguments[:1] == ["--least"]
    if least:
        arguments = arguments[1:]
    if not arguments:
        raise SystemExit("usage: python3 -m wurx.loop [--least] FILE[:LABEL] ...")

    worst = {}
    for argument in arguments:
        path, _, label = argument.partition(":")
        frequency, (vx, i2) = read_wrdata(path, 2, complex_values=True)
        result = phase_margin(frequency, loop_gain(vx, i2))
        if label not in worst or result[0] < worst[label][0]:
            worst[label] = result

    if least:
        if "" in worst:
            raise DataError("--least needs a label on every file")
        label = min(worst, key=lambda name: worst[name][0])
        print(f"note: the least margin is that of loop {label}")
        worst[""] = worst[label]

    for label, (margin, crossover, low_gain) in worst.items():
        suffix = f"_{label}" if label else ""
        print(f"pm{suffix}_deg = {margin:.2f}")
        print(f"fc{suffix}_mhz = {crossover / 1e6:.4g}")
        print(f"t0{suffix}_db = {low_gain:.2f}")


if __name__ == "__main__":
    main(sys.argv[1:])
