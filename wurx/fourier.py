"""Amplitude of one tone by Fourier integration over whole periods."""

import numpy as np

from wurx.spicedata import DataError

MIN_POINTS_PER_PERIOD = 20


def tone(time, value, frequency, start, periods):
    """Complex amplitude of `value` at `frequency` over `periods` whole periods.

    The record may have an uneven time step (a transient). It is integrated
    by the trapezoid rule from `start` to start + periods / frequency, with
    both ends interpolated, so a sinusoid A cos(w t + p) returns A exp(j p).
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if int(periods) != periods or periods < 1:
        raise DataError("the window must hold a whole number of periods")
    if time.size != value.size or time.size < 2:
        raise DataError("time and value records differ or are too short")
    if np.any(np.diff(time) <= 0):
        raise DataError("time is not increasing")
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise DataError(f"window {start:.4g} to {stop:.4g} s lies outside the record {time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    if grid.size < MIN_POINTS_PER_PERIOD * periods:
        raise DataError(f"{grid.size} points in {periods} periods is too coarse")
    samples = np.interp(grid, time, value)
    phasor = samples * np.exp(-2j * np.pi * frequency * grid)
    integral = np.sum(0.5 * (phasor[1:] + phasor[:-1]) * np.diff(grid))
    return 2 * integral / (stop - start)


def gain_db(amplitude, reference):
    if reference <= 0 or amplitude <= 0:
        raise DataError("gain needs positive amplitudes")
    return 20 * np.log10(amplitude / reference)
