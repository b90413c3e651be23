"""Writes the datasheet plots from the run folders of a signoff run and of the gain sweep.

Usage: python3 doc/plots.py RUN LABEL SWEEP SWEEP_LABEL [--out FOLDER]

RUN is the spec folder of `signoff run signoff/wurx.toml` (build/signoff/wurx/spec),
SWEEP the run folder of `make curves` (build/curves/gain_sweep/tt/spec/gain_sweep/tt).
Each label names its run in the titles and must say whether the run simulated the
schematic or the extracted layout. Every plot is drawn before any is written, and
a plot that cannot be drawn fails the script with nothing written.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from wurx.curves import (  # noqa: E402
    NOISE_PARTS,
    balance_samples,
    intercept_lines,
    model_iip3,
    noise_shares,
    read_sweep,
    read_two_tone,
    wakeup_names,
)
from wurx.loop import loop_gain  # noqa: E402
from wurx.settle import moving_average  # noqa: E402
from wurx.spicedata import DataError, read_wrdata  # noqa: E402
from wurx.wakeup import RIPPLE_WINDOW, finals, load  # noqa: E402

OUT = Path(__file__).resolve().parent / "plots"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_hot_lowv"]
SIZE = (5.6, 3.2)
DPI = 90
NETLISTS = ("schematic", "extracted")
TITLE_WIDTH = 70
BALANCE = ["untrimmed_gain_db", "trimmed_gain_db", "untrimmed_phase_deg", "trimmed_phase_deg"]


def figure(title, columns=1):
    if len(title) > TITLE_WIDTH:
        title = title.replace(" (", "\n(", 1)
    fig, axes = plt.subplots(1, columns, figsize=SIZE, dpi=DPI)
    for axis in np.atleast_1d(axes):
        axis.grid(True, alpha=0.3)
    if columns == 1:
        axes.set_title(title, fontsize=9)
    else:
        fig.suptitle(title, fontsize=9)
    return fig, axes


# SIGN-OFF RUN
def s11(run, label):
    fig, axis = figure(f"S11 with bond wire and pad ({label})")
    for corner in CORNERS:
        frequency, (value,) = read_wrdata(run / "s11" / corner / "s11.dat", 1)
        axis.plot(frequency / 1e6, value, label=corner)
    axis.axhline(-10, color="k", linewidth=0.8, linestyle="--")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("S11 (dB)")
    axis.legend(fontsize=7)
    return fig


def per_corner(title, ylabel, trace):
    """One trace a corner against time, smoothed over four LO periods."""
    fig, axis = figure(title)
    for corner in CORNERS:
        time, value = trace(corner)
        axis.plot(time * 1e6, moving_average(time, value, RIPPLE_WINDOW), label=corner)
    axis.set_xlabel("time (us)")
    axis.set_ylabel(ylabel)
    axis.legend(fontsize=7)
    return fig


def baseband(run, label):
    def trace(corner):
        time, (positive, negative) = read_wrdata(run / "conv_gain" / corner / "conv_gain.dat", 2)
        return time, 1e3 * (positive - negative)

    return per_corner(f"Baseband output at -50 dBm, 2 MHz IF ({label})", "bb_p - bb_n (mV)", trace)


def wakeup_records(folder):
    """Final values from the reference run, and the wake-up record, by vector name."""
    names = wakeup_names(read_command(folder / "post.log.cmd"))
    reference_time, reference = load(folder / "wakeup_reference.dat", names)
    time, wake = load(folder / "wakeup.dat", names)
    return finals(reference_time, reference), time, wake


def read_command(path):
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    return path.read_text()


def wakeup(run, label):
    def trace(corner):
        _, time, wake = wakeup_records(run / "wakeup" / corner)
        return time, wake["bb_cm"]

    return per_corner(f"Wake-up from outputs at vdd, en at 0.1 us ({label})", "baseband common mode (V)", trace)


def wakeup_bias(run, label):
    final, time, wake = wakeup_records(run / "wakeup" / "tt")
    currents = [name for name in wake if name not in ("bb_cm", "vcm")]
    if not currents:
        raise DataError("the wakeup run records no bias current")
    fig, axis = figure(f"Bias currents from power-down, en at 0.1 us, tt ({label})")
    for name in currents:
        axis.plot(time * 1e6, 100 * moving_average(time, wake[name], RIPPLE_WINDOW) / final[name], label=name)
    axis.axhspan(98, 102, color="k", alpha=0.15, linewidth=0)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("current (% of final)")
    axis.legend(fontsize=6, ncol=2)
    return fig


def loop_plot(title, traces):
    """Loop gain magnitude and phase + 180 degrees, each trace from a Tian injection record."""
    fig, axis = figure(title)
    for path, name, style in traces:
        frequency, (vx, i2) = read_wrdata(path, 2, complex_values=True)
        gain = loop_gain(vx, i2)
        axis.semilogx(frequency, 20 * np.log10(np.abs(gain)), style, label=f"{name} magnitude (dB)")
        axis.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))) + 180, style, label=f"{name} phase + 180 (deg)")
    axis.axhline(0, color="k", linewidth=0.8)
    axis.set_xlabel("frequency (Hz), tt")
    axis.legend(fontsize=7)
    return fig


def tia_loop(run, label):
    folder = run / "tia_loop" / "tt"
    traces = [(folder / "loop_dm.dat", "dm", "-"), (folder / "loop_cm.dat", "cm", "--")]
    return loop_plot(f"TIA loop gain, specified load ({label})", traces)


def fvf_loop(run, label):
    folder = run / "fvf_loop" / "tt"
    cases = [("cg", "active", "-"), ("cg", "muted", "--"), ("cs", "active", "-."), ("cs", "muted", ":")]
    traces = [(folder / f"loop_{loop}_{state}.dat", f"{loop} {state}", style) for loop, state, style in cases]
    return loop_plot(f"Follower loop gains, active and muted ({label})", traces)


def noise(run, label):
    fig, axis = figure(f"DSB noise factor by contribution ({label})")
    left = np.zeros(len(CORNERS))
    results = [noise_shares(run / "nf" / corner / "command.log") for corner in CORNERS]
    for name, text in NOISE_PARTS:
        share = np.array([shares[name] for shares, _ in results])
        axis.barh(CORNERS, share, left=left, label=text)
        left += share
    for row, (_, factor) in enumerate(results):
        axis.text(factor, row, f" {10 * np.log10(factor):.2f} dB", va="center", fontsize=7)
    axis.set_xlim(0, 1.8 * left.max())
    axis.invert_yaxis()
    axis.set_xlabel("noise factor (source = 1)")
    axis.legend(fontsize=6, loc="center right")
    return fig


def balance(run, label):
    samples = balance_samples(run / "balance", CORNERS, BALANCE)
    count = len(samples[CORNERS[0]][BALANCE[0]])
    fig, axes = figure(f"LNA output imbalance over {count} mismatch samples ({label})", columns=2)
    spread = np.linspace(-0.3, 0.3, count)
    for axis, quantity, suffix, unit, limit in ((axes[0], "gain", "db", "dB", 1), (axes[1], "phase", "deg", "deg", 10)):
        for index, corner in enumerate(CORNERS):
            figures = samples[corner]
            axis.plot(index + spread, figures[f"untrimmed_{quantity}_{suffix}"], "o", markersize=3, markerfacecolor="none",
                      color="0.55", label="default code" if index == 0 else None)
            axis.plot(index + spread, figures[f"trimmed_{quantity}_{suffix}"], "o", markersize=3, color="C0",
                      label="after trim" if index == 0 else None)
        axis.axhline(limit, color="k", linewidth=0.8, linestyle="--")
        axis.set_xticks(range(len(CORNERS)), CORNERS, rotation=30, fontsize=7)
        axis.set_ylabel(f"{quantity} imbalance, magnitude ({unit})", fontsize=8)
        axis.set_ylim(bottom=0)
    axes[0].legend(fontsize=7)
    return fig


def two_tone(run, label):
    folder = run / "model" / "tt"
    available, fundamental, im3 = read_two_tone(folder / "two_tone.csv")
    iip3 = model_iip3(folder)
    output, lines = intercept_lines(available, fundamental, iip3)
    power = np.linspace(available.min(), max(available.max(), iip3) + 2, 50)
    wanted_line, im3_line = lines(power)

    fig, axis = figure(f"Two tones on the Verilog-A model, tt ({label})")
    axis.plot(available, fundamental, "o", color="C0", markersize=4, label="wanted tone")
    axis.plot(available, im3, "s", color="C3", markersize=4, label="IM3 product")
    axis.plot(power, wanted_line, "-", color="C0", linewidth=0.8)
    axis.plot(power, im3_line, "-", color="C3", linewidth=0.8)
    axis.plot([iip3], [output], "kx")
    axis.annotate(f"IIP3 {iip3:.1f} dBm", (iip3, output), textcoords="offset points", xytext=(-80, -3), fontsize=7)
    axis.set_ylim(min(im3.min(), fundamental.min()) - 5, output + 10)
    axis.set_xlabel("available power per tone (dBm)")
    axis.set_ylabel("baseband amplitude (dBV)")
    axis.legend(fontsize=7)
    return fig


# GAIN SWEEP
def gain_sweep(sweep, label):
    rf_mhz, gains = read_sweep(sweep)
    fig, axis = figure(f"Conversion gain against RF, tt ({label})")
    axis.plot(rf_mhz, gains, "o-", markersize=4)
    axis.axhline(20, color="k", linewidth=0.8, linestyle="--")
    axis.set_xlabel("RF frequency (MHz), LO 2 MHz below, -50 dBm available")
    axis.set_ylabel("conversion gain (dB)")
    return fig


RUN_PLOTS = [
    ("s11.png", s11),
    ("conv_gain.png", baseband),
    ("wakeup.png", wakeup),
    ("wakeup_bias.png", wakeup_bias),
    ("tia_loop.png", tia_loop),
    ("fvf_loop.png", fvf_loop),
    ("nf_shares.png", noise),
    ("balance.png", balance),
    ("two_tone.png", two_tone),
]
SWEEP_PLOTS = [("gain_sweep.png", gain_sweep)]


def checked_label(label):
    if not any(word in label.lower() for word in NETLISTS):
        raise SystemExit(f"label {label!r} must say whether the run simulated the schematic or the extracted layout")
    return label


def draw(jobs):
    """Every figure, or the reasons that some could not be drawn."""
    figures, failures = {}, []
    for name, plot, folder, label in jobs:
        try:
            figures[name] = plot(folder, label)
        except (DataError, OSError, ValueError, KeyError) as error:
            failures.append(f"{name}: {error}")
    return figures, failures


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("run", type=Path)
    parser.add_argument("label")
    parser.add_argument("sweep", type=Path)
    parser.add_argument("sweep_label")
    parser.add_argument("--out", type=Path, default=OUT)
    options = parser.parse_args(arguments)
    label, sweep_label = checked_label(options.label), checked_label(options.sweep_label)

    jobs = [(name, plot, options.run, label) for name, plot in RUN_PLOTS]
    jobs += [(name, plot, options.sweep, sweep_label) for name, plot in SWEEP_PLOTS]
    figures, failures = draw(jobs)
    if failures:
        for fig in figures.values():
            plt.close(fig)
        raise SystemExit("no plot written, because these could not be drawn:\n  " + "\n  ".join(failures))

    options.out.mkdir(parents=True, exist_ok=True)
    for name, fig in figures.items():
        fig.tight_layout()
        fig.savefig(options.out / name)
        plt.close(fig)


if __name__ == "__main__":
    main(sys.argv[1:])
