"""Wake-up time of the front end.

Usage: python3 -m wurx.wakeup REFERENCE WAKE EDGE NAME [NAME ...]

REFERENCE and WAKE are ngspice wrdata files of the same vectors, named in
order by NAME; bb_p, bb_n and vcm are voltages and every other name is a
bias current, or the drop across a fixed resistor that carries one.
REFERENCE starts at the enabled operating point with the LO running and
gives the final values (mean of its last 0.5 us, refused if it drifts by
more than 0.5 %). WAKE starts in power-down with en rising at EDGE
seconds. Currents are averaged over four LO periods before they are judged,
so the LO ripple does not count as an error.
"""

import sys

import numpy as np

from wurx.settle import final_value, moving_average, worst_settling
from wurx.spicedata import DataError, read_wrdata

LO_PERIOD = 1 / 915e6
RIPPLE_WINDOW = 4 * LO_PERIOD
FINAL_WINDOW = 0.5e-6
MAX_DRIFT = 0.005
CURRENT_TOLERANCE = 0.02
CM_TOLERANCE = 10e-3
CHECK_AFTER = 2e-6


def finals(time, columns):
    return {name: final_value(time, moving_average(time, value, RIPPLE_WINDOW), FINAL_WINDOW, MAX_DRIFT)
            for name, value in columns.items()}


def load(path, names):
    time, vectors = read_wrdata(path, len(names))
    columns = dict(zip(names, vectors))
    missing = {"bb_p", "bb_n", "vcm"} - set(columns)
    if missing:
        raise DataError(f"missing vectors: {', '.join(sorted(missing))}")
    columns["bb_cm"] = 0.5 * (columns.pop("bb_p") + columns.pop("bb_n"))
    return time, columns


def main(arguments):
    if len(arguments) < 4:
        raise SystemExit(__doc__)
    reference_path, wake_path, edge, names = arguments[0], arguments[1], float(arguments[2]), arguments[3:]
    reference_time, reference = load(reference_path, names)
    time, wake = load(wake_path, names)
    final = finals(reference_time, reference)
    currents = [name for name in wake if name not in ("bb_cm", "vcm")]
    if not currents:
        raise DataError("no bias current to watch")

    # A device current that ngspice did not save comes out as one value at every time step.
    if frozen := [name for name in currents if np.ptp(wake[name]) == 0]:
        raise DataError(f"{', '.join(frozen)} never move in the wake-up run, so they were not recorded")

    if edge + CHECK_AFTER > time[-1]:
        raise DataError(f"the wake-up record ends at {time[-1]:.4g} s, before {edge + CHECK_AFTER:.4g} s")
    records = {}
    for name in currents + ["bb_cm"]:
        smooth = moving_average(time, wake[name], RIPPLE_WINDOW)
        tolerance = CM_TOLERANCE if name == "bb_cm" else CURRENT_TOLERANCE * abs(final[name])
        at_check = np.interp(edge + CHECK_AFTER, time, smooth)
        if name == "bb_cm":
            print(f"cm_err_2us_mv = {1e3 * abs(at_check - final[name]):.3f}")
        else:
            print(f"err_2us_{name}_pct = {100 * abs(at_check - final[name]) / abs(final[name]):.3f}")
        records[name] = (time, smooth, final[name], tolerance)
    worst, worst_name = worst_settling(records, edge)
    print(f"note: last to settle is {worst_name}")
    print(f"t_wake_us = {1e6 * worst:.4f}")
    print(f"cm_final_v = {final['bb_cm']:.4f}")
    print(f"cm_offset_mv = {1e3 * abs(final['bb_cm'] - final['vcm']):.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except DataError as error:
        print(f"wakeup: {error}", file=sys.stderr)
        sys.exit(1)
