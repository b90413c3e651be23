"""Writes the datasheet plots in doc/plots/ from the run folders of a signoff run.

Usage: python3 doc/plots.py RUN_FOLDER LABEL

RUN_FOLDER is the spec folder of a run (build/signoff/wurx/spec after
`signoff run signoff/wurx.toml`), and LABEL names that run in each title.
LABEL must say which netlists the run simulated (schematic or extracted).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from wurx.loop import loop_gain  # noqa: E402
from wurx.settle import moving_average  # noqa: E402
from wurx.spicedata import read_wrdata  # noqa: E402

OUT = Path(__file__).resolve().parent / "plots"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_hot_lowv"]


def figure(title):
    fig, axis = plt.subplots(figsize=(5.6, 3.2), dpi=90)
    axis.set_title(title, fontsize=9)
    axis.grid(True, alpha=0.3)
    return fig, axis


def save(fig, name):
    fig.tight_layout()
    fig.savefig(OUT / name)
    plt.close(fig)


def s11(run, label):
    fig, axis = figure(f"S11 with bond wire and pad ({label})")
    for corner in CORNERS:
        frequency, (value,) = read_wrdata(run / "s11" / corner / "s11.dat", 1)
        axis.plot(frequency / 1e6, value, label=corner)
    axis.axhline(-10, color="k", linewidth=0.8, linestyle="--")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("S11 (dB)")
    axis.legend(fontsize=7)
    save(fig, "s11.png")


def per_corner(run, label, bench, title, ylabel, trace):
    """One smoothed trace a corner against time, from each corner's wrdata file of the bench."""
    fig, axis = figure(f"{title} ({label})")
    for corner in CORNERS:
        time, value = trace(run / bench / corner)
        axis.plot(time * 1e6, moving_average(time, value, 4 / 915e6), label=corner)
    axis.set_xlabel("time (us)")
    axis.set_ylabel(ylabel)
    axis.legend(fontsize=7)
    save(fig, f"{bench}.png")


def baseband(run, label):
    def trace(folder):
        time, (positive, negative) = read_wrdata(folder / "conv_gain.dat", 2)
        return time, 1e3 * (positive - negative)

    per_corner(run, label, "conv_gain", "Baseband output at -50 dBm, 2 MHz IF", "bb_p - bb_n (mV)", trace)


def wakeup(run, label):
    def trace(folder):
        time, vectors = read_wrdata(folder / "wakeup.dat", 12)
        return time, 0.5 * (vectors[0] + vectors[1])

    per_corner(run, label, "wakeup", "Wake-up from outputs at vdd, en at 0.1 us", "baseband common mode (V)", trace)


def tia_loop(run, label):
    fig, axis = figure(f"TIA loop gain, specified load ({label})")
    for name, style in (("dm", "-"), ("cm", "--")):
        frequency, (vx, i2) = read_wrdata(run / "tia_loop" / "tt" / f"loop_{name}.dat", 2, complex_values=True)
        gain = loop_gain(vx, i2)
        axis.semilogx(frequency, 20 * np.log10(np.abs(gain)), style, label=f"{name} magnitude (dB)")
        axis.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))) + 180, style, label=f"{name} phase + 180 (deg)")
    axis.axhline(0, color="k", linewidth=0.8)
    axis.set_xlabel("frequency (Hz), tt")
    axis.legend(fontsize=7)
    save(fig, "tia_loop.png")


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit(__doc__)
    run, label = Path(arguments[0]), arguments[1]
    OUT.mkdir(exist_ok=True)
    for plot in (s11, baseband, wakeup, tia_loop):
        plot(run, label)


if __name__ == "__main__":
    main(sys.argv[1:])
