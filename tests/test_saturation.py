import importlib.util
from pathlib import Path

import pytest

from wurx.saturation import (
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
from wurx.spicedata import DataError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

LNA_PROBES = [
    ByNets("lna_cg", "n", ("out_cg", "rf_in"), gate="vg_cg"),
    ByNets("lna_cascode", "n", ("out_cs", None)),
    ByNets("lna_cs", "n", ("vss", "lna_cascode")),
]


def load_bench():
    spec = importlib.util.spec_from_file_location("saturation_bench", ROOT / "benches" / "saturation.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def lna(path):
    return mos_devices(read_subcircuits(path), "wurx_lna")


def paths(found):
    return {name: sorted(device.path for device in devices) for name, devices in found.items()}


# FINDING DEVICES

def test_schematic_devices_are_found_by_their_nets():
    found = by_nets(lna(CASES / "saturation_schematic.spice"), LNA_PROBES)
    assert paths(found) == {"lna_cg": ["xmcg"], "lna_cascode": ["xmcas"], "lna_cs": ["xmcs"]}
    cg = found["lna_cg"][0]
    assert (cg.drain, cg.gate, cg.source, cg.bulk) == ("out_cg", "vg_cg", "rf_in", "vss")
    assert probe_name("xfe.xlna", cg) == "@m.xfe.xlna.xmcg.msky130_fd_pr__nfet_01v8"


def test_extracted_devices_are_found_with_new_names_fingers_and_swapped_ends():
    found = by_nets(lna(CASES / "saturation_extracted.spice"), LNA_PROBES)
    # x2 and x6 are dummies with the gate on vss, x7 is a PMOS trim switch
    assert paths(found) == {"lna_cg": ["x0", "x1"], "lna_cascode": ["x3", "x4"], "lna_cs": ["x5.x0", "x5.x1"]}
    cs = found["lna_cs"][0]
    assert cs.gate == "a_301_77#" and cs.channel() == {"vss", "a_488_120#"}
    assert probe_name("xfe.xlna", cs) == "@m.xfe.xlna.x5.x0.msky130_fd_pr__nfet_01v8"


def test_a_missing_device_fails(tmp_path):
    text = (CASES / "saturation_extracted.spice").read_text()
    kept = [line for line in text.splitlines(keepends=True) if not line.startswith(("X3 ", "X4 ", "+ ad=0.73"))]
    netlist = tmp_path / "no_cascode.spice"
    netlist.write_text("".join(kept))
    with pytest.raises(DataError, match="lna_cascode"):
        by_nets(lna(netlist), LNA_PROBES)
    with pytest.raises(DataError, match="xm9"):
        by_name(lna(CASES / "saturation_schematic.spice"), ByName("lna_other", "xm9"))


def test_two_different_devices_on_one_probe_fail(tmp_path):
    text = (CASES / "saturation_schematic.spice").read_text()
    extra = "XMx out_cs en other vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
    netlist = tmp_path / "ambiguous.spice"
    netlist.write_text(text.replace(".ends\n", extra, 1))
    with pytest.raises(DataError, match="different devices"):
        by_nets(lna(netlist), LNA_PROBES)


def test_unterminated_subcircuit_and_missing_cell_fail(tmp_path):
    netlist = tmp_path / "open.spice"
    netlist.write_text(".subckt wurx_lna a b\nX0 a b a a sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    with pytest.raises(DataError):
        read_subcircuits(netlist)
    with pytest.raises(DataError, match="wurx_lna"):
        mos_devices({}, "wurx_lna")
    with pytest.raises(DataError):
        read_subcircuits(tmp_path / "none.spice")


def test_included_netlist_is_read(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".include {CASES / 'saturation_extracted.spice'}\n")
    assert "wurx_lna" in read_subcircuits(netlist)


def test_bench_probes_find_every_device_of_the_blocks():
    bench = load_bench()
    subcircuits = {}
    for cell in ("wurx_lna", "wurx_bias", "wurx_fvf", "wurx_tia"):
        subcircuits.update(read_subcircuits(ROOT / "ip" / f"{cell}.spice"))
    found = by_nets(mos_devices(subcircuits, "wurx_lna"), bench.LNA_PROBES)
    assert paths(found) == {"lna_cg": ["xmcg"], "lna_cascode": ["xmcas"], "lna_cs": ["xmcs"]}
    for (_, cell), block, devices in bench.NAMED:
        inside = mos_devices(subcircuits, cell)
        for name, path in devices:
            assert by_name(inside, ByName(f"{block}_{name}", path))


# MARGINS

def test_margin_is_vds_less_vdsat_for_either_sign():
    output = "margin 8 0 0.40 0.15\nmargin 8 1 -0.30 0.10\nnoise\nmargin 15 0 0.35 0.15\nmargin 15 1 -0.25 0.10\n"
    margins = parse_margins(output, 2, (8, 15))
    assert margins[0] == pytest.approx({8: 0.25, 15: 0.20})
    assert margins[1] == pytest.approx({8: 0.20, 15: 0.15})


def test_least_margin_by_label_in_either_order():
    low_first = [{8: 0.05, 15: 0.30}, {8: 0.20, 15: 0.10}, {8: 0.40, 15: 0.12}]
    result = least_by_label(low_first, ["a", "b", "b"])
    assert result["a"] == (0.05, 8, 0) and result["b"] == (0.10, 15, 1)
    result = least_by_label(list(reversed(low_first)), ["b", "b", "a"])
    assert result["a"] == (0.05, 8, 2) and result["b"] == (0.10, 15, 1)
    with pytest.raises(DataError):
        least_by_label(low_first, ["a", "b"])


def test_garbled_or_missing_margins_fail():
    with pytest.raises(DataError):
        parse_margins("margin 8 0 0.4 nan\n", 1, (8,))
    with pytest.raises(DataError):
        parse_margins("margin 8 0 0.4\n", 1, (8,))
    with pytest.raises(DataError):
        parse_margins("margin 8 0 0.4 0.1\n", 1, (8, 15))
    with pytest.raises(DataError):
        parse_margins("margin 8 0 0.4 0.1\nmargin 8 0 0.4 0.1\n", 1, (8,))
    with pytest.raises(DataError):
        parse_margins("margin 8 3 0.4 0.1\n", 1, (8,))
    with pytest.raises(DataError):
        parse_margins("margin 8 0 0.4 0.0\n", 1, (8,))
