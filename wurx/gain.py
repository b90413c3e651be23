"""Conversion gain from a transient record of the baseband outputs.

Usage: python3 -m wurx.gain FILE NAME START [VAV]
FILE holds ngspice wrdata of v(bb_p) and v(bb_n); the gain at the 2 MHz IF
over two whole periods from START seconds is printed as NAME, in dB against
the available input voltage VAV (default 1 mV peak).
"""

import sys

from wurx.fourier import gain_db, tone
from wurx.spicedata import read_wrdata

IF_FREQUENCY = 2e6
PERIODS = 2


def main(arguments):
    if len(arguments) not in (3, 4):
        raise SystemExit(__doc__)
    path, name, start = arguments[0], arguments[1], float(arguments[2])
    available = float(arguments[3]) if len(arguments) == 4 else 1e-3
    time, (positive, negative) = read_wrdata(path, 2)
    amplitude = abs(tone(time, positive - negative, IF_FREQUENCY, start, PERIODS))
    print(f"{name} = {gain_db(amplitude, available):.3f}")
    print(f"{name.removesuffix('_db')}_if_mv = {1e3 * amplitude:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ValueError as error:
        print(f"gain: {error}", file=sys.stderr)
        sys.exit(1)
