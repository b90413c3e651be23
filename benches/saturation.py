"""Saturation margin of the signal-path devices at the operating point, at the default code, code 0 and codes 12 to 15."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from wurx.deck import compose, environment, run  # noqa: E402
from wurx.saturation import (  # noqa: E402
    ByName,
    ByNets,
    by_name,
    by_nets,
    least_by_label,
    mos_devices,
    parse_margins,
    probe_name,
    read_subcircuits,
)
from wurx.spicedata import DataError  # noqa: E402

CODES = (8, 0, 12, 13, 14, 15)

# LNA
# Found by nets, since the drawn LNA is extracted with devices renamed and split into fingers.
# Devices with the gate on their off rail are dummies and are skipped.
LNA = ("xfe.xlna", "wurx_lna")
LNA_PROBES = [
    ByNets("lna_cg", "n", ("out_cg", "rf_in"), gate="vg_cg"),
    ByNets("lna_cascode", "n", ("out_cs", None)),
    ByNets("lna_cs", "n", ("vss", "lna_cascode")),
]

# OTHER BLOCKS
FOLLOWER = [("follower", "xm1"), ("shunt", "xm2"), ("source", "xmps")]
NAMED = [
    (("xfe.xbias", "wurx_bias"), "bias", [
        ("reference", "xmnref"), ("reference_cascode", "xmnrefc"), ("mirror", "xmn100"),
        ("mirror_cascode", "xmn100c"), ("master", "xmpref"), ("master_cascode", "xmprefc"),
        ("cg_source", "xmpcg"), ("cs_source", "xmpcs"), ("cs_source_cascode", "xmpcsc"),
        ("fvf_p_sink", "xmnfp"), ("fvf_n_sink", "xmnfn"), ("tia_sink", "xmntia"),
    ]),
    (("xfe.xfvf_cg", "wurx_fvf"), "fvf_cg", FOLLOWER),
    (("xfe.xfvf_cs", "wurx_fvf"), "fvf_cs", FOLLOWER),
    (("xfe.xtia", "wurx_tia"), "tia", [
        ("tail", "xmt"), ("pair_p", "xm1"), ("pair_n", "xm2"), ("load_p", "xml1"), ("load_n", "xml2"),
        ("pullup_p", "xmu1"), ("pullup_n", "xmu2"), ("out_p_sink", "xm3"), ("out_n_sink", "xm4"),
        ("out_p_source", "xm5"), ("out_n_source", "xm6"), ("cmfb_tail", "xmct"),
        ("cmfb_sense", "xmc1"), ("cmfb_reference", "xmc2"),
    ]),
]

BODY = """
.include benches/harness.spice
ven en_drive 0 {vdd}
vrf_emf emf 0 DC 0

.control
STEPS
.endc
"""

FAILED_OP = re.compile(r"(?i)transient op|no convergence|singular matrix")


def probes(netlist):
    """[(label, ngspice device vector)] of every probe, with the LNA's devices found by nets."""
    subcircuits = read_subcircuits(netlist)
    found = []
    instance, cell = LNA
    for label, devices in by_nets(mos_devices(subcircuits, cell), LNA_PROBES).items():
        found += [(label, probe_name(instance, device)) for device in devices]
    for (instance, cell), block, devices in NAMED:
        inside = mos_devices(subcircuits, cell)
        for name, path in devices:
            label = f"{block}_{name}"
            found += [(label, probe_name(instance, device)) for device in by_name(inside, ByName(label, path))]
    return found


def control_steps(found, vdd):
    steps = []
    for code in CODES:
        for bit in range(4):
            steps.append(f"alter vtrim{bit} dc = {vdd if code >> bit & 1 else 0.0}")
        steps.append("op")
        for index, (_, vector) in enumerate(found):
            steps.append(f"let vds = {vector}[vds]")
            steps.append(f"let vdsat = {vector}[vdsat]")
            steps.append(f'echo "margin {code} {index} $&vds $&vdsat"')
    return "\n".join(steps)


def main():
    found = probes(environment("SIGNOFF_NETLIST"))
    vdd = float(environment("SIGNOFF_VDD"))
    body = BODY.replace("STEPS", control_steps(found, vdd))
    output = run(compose("saturation: operating point at trim codes 8, 0 and 12 to 15", body), "saturation")
    if FAILED_OP.search(output):
        raise DataError("an operating point did not converge")
    labels = [label for label, _ in found]
    worst = least_by_label(parse_margins(output, len(found), CODES), labels)

    margin, code, index = min(worst.values())
    label = labels[index]
    device = found[index][1].removeprefix("@m.")
    print(f"note: least margin {1e3 * margin:.1f} mV at {label} ({device}), trim code {code}; "
          f"every figure is the least of codes {', '.join(map(str, CODES))} and of a label's devices")
    print(f"sat_min_mv = {1e3 * margin:.2f}")
    for label, (margin, _, _) in worst.items():
        print(f"sat_{label}_mv = {1e3 * margin:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (DataError, OSError) as error:
        print(f"saturation bench failed: {error}", file=sys.stderr)
        sys.exit(1)
