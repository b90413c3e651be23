"""Conversion gain against RF frequency at a fixed 2 MHz IF (command bench gain_sweep)."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from wurx.curves import SWEEP_FILE, write_sweep  # noqa: E402
from wurx.deck import compose, environment, expand, run  # noqa: E402
from wurx.fourier import gain_db, tone  # noqa: E402
from wurx.gain import IF_FREQUENCY, PERIODS  # noqa: E402
from wurx.spicedata import DataError, read_wrdata  # noqa: E402

RF_MHZ = [800, 850, 875, 900, 917, 950, 1000]
AVAILABLE = 1e-3  # -50 dBm, as in conv_gain
WINDOW_START = 0.5e-6
JOBS = 2

LO_INSTANCE = "xlo lo_p lo_n 0 wurx_lo_source"

# The surroundings, source level, load, time step and Fourier window are those of conv_gain.
BODY = """
.include benches/harness.spice

ven en_drive 0 {vdd}
vrf_emf emf 0 DC 0 SIN(0 2m RF_HZ)

.control
save v(bb_p) v(bb_n)
tran 10p 1.5u 0 20p
wrdata NAME.dat v(bb_p) v(bb_n)
.endc
"""


def retune_lo(text, lo_hz):
    """Give the one LO source instance of the harness its frequency."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.split() == LO_INSTANCE.split()]
    if len(found) != 1:
        raise DataError(f"{len(found)} lines read '{LO_INSTANCE}', expected one")
    lines[found[0]] = f"{LO_INSTANCE} lo_freq={lo_hz:.9g}"
    return "\n".join(lines) + "\n"


def point_name(rf_mhz):
    return f"gain_f{rf_mhz}"


def deck(rf_mhz):
    rf_hz = rf_mhz * 1e6
    body = expand(BODY.replace("RF_HZ", f"{rf_hz:.9g}").replace("NAME", point_name(rf_mhz)))
    title = f"gain_sweep: conversion gain, {rf_mhz} MHz RF at -50 dBm available, LO {rf_mhz - 2} MHz"
    return compose(title, retune_lo(body, rf_hz - IF_FREQUENCY))


def measure(rf_mhz, folder):
    name = point_name(rf_mhz)
    run(deck(rf_mhz), name, folder)
    time, (positive, negative) = read_wrdata(folder / f"{name}.dat", 2)
    amplitude = abs(tone(time, positive - negative, IF_FREQUENCY, WINDOW_START, PERIODS))
    return gain_db(amplitude, AVAILABLE), amplitude


def main():
    folder = Path(environment("SIGNOFF_DIR"))

    # Two ngspice runs at a time. A failed point cancels the points not yet started.
    pool = ThreadPoolExecutor(max_workers=JOBS)
    try:
        results = list(pool.map(lambda rf_mhz: measure(rf_mhz, folder), RF_MHZ))
    finally:
        pool.shutdown(cancel_futures=True)

    print("note: LO at RF - 2 MHz at every point, gain from a 1 us Fourier window at the IF from 0.5 us")
    for rf_mhz, (gain, amplitude) in zip(RF_MHZ, results):
        print(f"gain_f{rf_mhz}_db = {gain:.3f}")
        print(f"if_f{rf_mhz}_mv = {1e3 * amplitude:.4f}")
    write_sweep(folder / SWEEP_FILE, RF_MHZ, [gain for gain, _ in results])


if __name__ == "__main__":
    try:
        main()
    except DataError as error:
        print(f"gain_sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
