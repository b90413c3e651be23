"""Final values and settling times of bias currents and common modes."""

import numpy as np

from wurx.spicedata import DataError


def final_value(time, value, window, max_drift):
    """Mean over the last `window` seconds, refused when it drifts.

    Drift is the change between the means of the first and second halves of
    the window, relative to the mean (absolute for a mean near zero).
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size != value.size or time.size < 4:
        raise DataError("record too short")
    start = time[-1] - window
    if start < time[0]:
        raise DataError("record shorter than the final window")
    middle = start + window / 2
    mean = _mean(time, value, start, time[-1])
    first = _mean(time, value, start, middle)
    second = _mean(time, value, middle, time[-1])
    scale = abs(mean) if abs(mean) > 0 else 1.0
    drift = abs(second - first) / scale
    if drift > max_drift:
        raise DataError(f"drift {100 * drift:.2f} % over the final window exceeds {100 * max_drift:.2f} %")
    return mean


def _mean(time, value, start, stop):
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, value)
    return np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (stop - start)


def settling_time(time, value, final, tolerance, start):
    """Time after `start` from which |value - final| stays within `tolerance`.

    A record that ends outside the band fails, since it holds no settling time.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size != value.size or time.size < 2:
        raise DataError("record too short")
    if tolerance <= 0:
        raise DataError("tolerance must be positive")
    after = time >= start
    if not np.any(after):
        raise DataError("record ends before the start")
    outside = np.abs(value[after] - final) > tolerance
    if outside[-1]:
        raise DataError(f"not settled within {tolerance:.3g} of {final:.4g} by the end of the record at {time[-1]:.4g} s")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    times = time[after]
    values = value[after]
    # interpolate the last exit from the band
    edge = final + np.sign(values[last] - final) * tolerance
    span = values[last + 1] - values[last]
    share = 0.0 if span == 0 else (edge - values[last]) / span
    return times[last] + share * (times[last + 1] - times[last]) - start


def worst_settling(records, start):
    """Latest settling time of several records.

    `records` maps a name to (time, value, final, tolerance). Returns
    (seconds, name of the latest); a record that never settles fails.
    """
    if not records:
        raise DataError("no records")
    worst_name, worst_time = None, -1.0
    for name, (time, value, final, tolerance) in records.items():
        try:
            seconds = settling_time(time, value, final, tolerance, start)
        except DataError as error:
            raise DataError(f"{name}: {error}") from None
        if seconds > worst_time:
            worst_name, worst_time = name, seconds
    return worst_time, worst_name


def moving_average(time, value, window):
    """Mean of `value` over the `window` seconds before each sample.

    Used with a whole number of LO periods, it removes the LO ripple from a
    bias current before its settling is judged. Samples earlier than one
    window after the record starts average over what there is.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size != value.size or time.size < 2:
        raise DataError("record too short")
    if window <= 0:
        raise DataError("window must be positive")
    area = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))
    earlier = np.maximum(time - window, time[0])
    area_before = np.interp(earlier, time, area)
    span = time - earlier
    result = value.copy()
    inside = span > 0
    result[inside] = (area[inside] - area_before[inside]) / span[inside]
    return result
