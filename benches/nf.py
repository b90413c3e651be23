"""Double-sideband noise figure as a cascade of .noise runs (command bench nf)."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wurx.noise import (  # noqa: E402
    REFERENCE_KELVIN,
    device_densities,
    dsb_noise_factor,
    figure_db,
    group_densities,
    lna_groups,
    read_noise_raw,
    source_noise,
)
from wurx.spicedata import DataError  # noqa: E402

LO_FREQUENCY = 915e6
IF_FREQUENCY = 2e6
HARMONICS = 4  # 1, 3, 5 and 7 fLO
SOURCE_OHMS = 50.0

# DEVICE GROUPS
# Devices from R1 on are counted at the IF from the baseband run. The baseband run
# has the real LNA and followers in place of a noiseless LNA output impedance, and leaves their
# noise out, because at the IF it would be upconverted in operation.
BASEBAND = ("xfe.xfvf_cg.xr1.", "xfe.xfvf_cs.xr1.", "xfe.xmixer.", "xfe.xtia.", "xfe.xlobuf.", "xload.")

# Instance-path prefixes at the R1 inputs, first match wins. The followers take in the bias
# block and the bench reference. The LNA is split into its CG, CS and sink devices and the
# rest of it where they can be named, and is one group where they cannot (extracted). Everything
# not listed is the bond wire loss and the harness's control resistors.
LNA = "xfe.xlna."
LNA_PARTS = [
    ("cg", ("xfe.xlna.xmcg.",)),
    ("cs", ("xfe.xlna.xmcs.",)),
    ("sink", ("xfe.xlna.xrsink.",)),
]
AFTER_LNA = [
    ("baseband", BASEBAND),
    ("followers", ("xfe.xfvf_cg.", "xfe.xfvf_cs.", "xfe.xbias.", "xref.")),
]
OTHER = "other"

SPICE_ERROR = re.compile(
    r"(?mi)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
    r"unable to open|undefined parameter|too (few|many) parameters|transient op"
)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise DataError(f"{name} is not set; run the bench through signoff")
    return value


def run_deck(template, folder, values):
    name = Path(template).stem
    deck = folder / f"{name}.sp"
    deck.write_text((ROOT / template).read_text() % values)
    log = folder / f"{name}.log"
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT, timeout=600)
    text = log.read_text()
    if done.returncode != 0 or SPICE_ERROR.search(text):
        raise DataError(f"ngspice failed on {deck}, see {log}")

    # KLU gives wrong .noise results, so every analysis must have used Sparse
    solvers = set(re.findall(r"Using (.+?) as Direct Linear Solver", text))
    if not solvers or any("SPARSE" not in solver for solver in solvers):
        raise DataError(f"{log}: noise ran on {sorted(solvers) or 'no'} solver, not Sparse")


def gain(vectors):
    return vectors["onoise_spectrum"] / vectors["inoise_spectrum"]


def check_source(vectors, devices):
    """The source's noise, referred back to the EMF, must be that of 50 ohm at 290 K."""
    expected = source_noise(SOURCE_OHMS, 1.0)
    referred = devices["xsource.rsource"] / gain(vectors) ** 2
    if any(abs(value / expected - 1) > 0.005 for value in referred):
        kelvin = referred / expected * REFERENCE_KELVIN
        raise DataError(f"source resistor is at {kelvin.min():.1f} to {kelvin.max():.1f} K, not 290 K")


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    temperature = float(environment("SIGNOFF_TEMP"))
    values = {
        "header": environment("SIGNOFF_HEADER"),
        "netlist": environment("SIGNOFF_NETLIST"),
        "source_dtemp": f"{REFERENCE_KELVIN - 273.15 - temperature:.6g}",
        "points": HARMONICS,
        "start": f"{LO_FREQUENCY:.6g}",
        "stop": f"{(2 * HARMONICS - 1) * LO_FREQUENCY:.6g}",
        "if_frequency": f"{IF_FREQUENCY:.6g}",
    }
    run_deck("benches/nf_rf.sp", folder, values)
    run_deck("benches/nf_baseband.sp", folder, values)

    # RF SIDE AT THE R1 INPUTS
    frequency, vectors = read_noise_raw(folder / "nf_rf.raw")
    harmonics = [round(f / LO_FREQUENCY) for f in frequency]
    if harmonics != list(range(1, 2 * HARMONICS, 2)) or abs(frequency[0] / LO_FREQUENCY - 1) > 1e-6:
        raise DataError(f"nf_rf.raw holds {frequency}, not the odd harmonics of {LO_FREQUENCY:g} Hz")
    devices = device_densities(vectors)
    check_source(vectors, devices)
    lna = lna_groups(devices, LNA, LNA_PARTS)
    grouped = group_densities(devices, [("source", ("xsource.rsource",))] + lna + AFTER_LNA, OTHER)
    grouped.pop("baseband")
    rf_parts = {name: dict(zip(harmonics, density)) for name, density in grouped.items()}

    # LNA ALONE
    _, lna_vectors = read_noise_raw(folder / "nf_lna.raw")
    lna_devices = device_densities(lna_vectors)
    check_source(lna_vectors, lna_devices)
    lna_factor = lna_vectors["onoise_spectrum"][0] ** 2 / lna_devices["xsource.rsource"][0]

    # BASEBAND AT THE IF
    _, baseband_vectors = read_noise_raw(folder / "nf_baseband.raw")
    _, input_vectors = read_noise_raw(folder / "nf_r1_input.raw")
    baseband = group_densities(device_densities(baseband_vectors), [("baseband", BASEBAND)], "upstream")["baseband"][0]
    baseband_gain = gain(baseband_vectors)[0] / gain(input_vectors)[0]

    result = dsb_noise_factor(rf_parts, baseband, baseband_gain)
    shares = result["shares"]
    print(
        "note: cascade estimate from .noise, because ngspice has no periodic noise analysis; "
        f"noise at the R1 inputs at 1, 3, 5 and 7 fLO folds with weight 1/n^2 (square LO), "
        f"harmonics above 7 fLO taken at the 7 fLO level; folding factor {result['folding']:.3f}"
    )
    print(f"nf_dsb_db = {figure_db(result['factor']):.4f}")
    print(f"noise_factor = {result['factor']:.4f}")
    print(f"folding_factor = {result['folding']:.4f}")
    print(f"lna_nf_db = {figure_db(lna_factor):.4f}")
    print(f"baseband_gain = {baseband_gain:.4f}")
    if len(lna) == 1:
        print("note: the LNA's devices cannot be named (extracted), so its noise is one group")
    print(f"f_lna = {sum(shares[name] for name, _ in lna):.4f}")
    for name in ["source"] + [name for name, _ in lna if len(lna) > 1] + ["followers", OTHER, "folded", "backend"]:
        print(f"f_{name} = {shares[name]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (DataError, OSError, subprocess.SubprocessError, ValueError) as error:
        print(f"nf bench failed: {error}", file=sys.stderr)
        sys.exit(1)
