import math

import numpy as np
import pytest

from wurx.noise import (
    device_densities,
    dsb_noise_factor,
    figure_db,
    folding_weight,
    group_densities,
    lna_groups,
    read_noise_raw,
    source_noise,
)
from wurx.spicedata import DataError

SOURCE = 1e-18
ODD = (1, 3, 5, 7)


def flat(density):
    return {n: density for n in ODD}


def write_raw(path, names, rows, plot="Noise Spectral Density Curves"):
    lines = [
        "Title: * test",
        f"Plotname: {plot}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows)}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]}")
        lines += [f"\t{value}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


# SOURCE AND FOLDING

def test_source_noise_of_fifty_ohm():
    assert source_noise(50.0, 1.0) == pytest.approx(4 * 1.380649e-23 * 290 * 50)
    assert source_noise(50.0, 2.0) == pytest.approx(4 * source_noise(50.0, 1.0))


def test_folding_weight_of_third_harmonic():
    assert folding_weight(3) == pytest.approx(1 / 9)
    with pytest.raises(DataError):
        folding_weight(2)


# CASCADE

def test_noiseless_front_end_folds_only_the_source():
    parts = dsb_noise_factor({"source": flat(SOURCE)}, 0.0, 1.0)
    assert parts["folding"] == pytest.approx(math.pi**2 / 8)
    assert parts["shares"]["source"] == 1.0
    assert parts["factor"] == pytest.approx(math.pi**2 / 8)


def test_white_noise_over_four_harmonics_folds_by_pi_squared_over_eight():
    parts = dsb_noise_factor({"source": flat(SOURCE), "cs": flat(SOURCE)}, 0.0, 3.0)
    assert parts["shares"]["cs"] == pytest.approx(1.0)
    assert parts["folding"] == pytest.approx(math.pi**2 / 8)
    assert parts["factor"] == pytest.approx(2 * math.pi**2 / 8)


def test_third_harmonic_folds_by_one_ninth():
    source = {1: SOURCE, 3: 0.0, 5: 0.0, 7: 0.0}
    lna = {1: 0.0, 3: 9 * SOURCE, 5: 0.0, 7: 0.0}
    parts = dsb_noise_factor({"source": source, "cs": lna}, 0.0, 1.0)
    assert parts["shares"]["folded"] == pytest.approx(1.0)
    assert parts["shares"]["cs"] == 0.0
    assert parts["folding"] == pytest.approx(2.0)


def test_tail_above_the_last_harmonic_takes_its_level():
    source = {1: SOURCE, 3: 0.0, 5: 0.0, 7: 49 * SOURCE}
    parts = dsb_noise_factor({"source": source}, 0.0, 1.0)
    tail = 49 * (math.pi**2 / 8 - sum(1 / n**2 for n in ODD))
    assert parts["shares"]["folded"] == pytest.approx(1.0 + tail)


def test_shares_keep_their_names_in_both_orders():
    first = dsb_noise_factor({"source": flat(SOURCE), "cg": flat(2 * SOURCE), "cs": flat(SOURCE)}, 0.0, 1.0)
    second = dsb_noise_factor({"cs": flat(2 * SOURCE), "source": flat(SOURCE), "cg": flat(SOURCE)}, 0.0, 1.0)
    assert (first["shares"]["cg"], first["shares"]["cs"]) == pytest.approx((2.0, 1.0))
    assert (second["shares"]["cg"], second["shares"]["cs"]) == pytest.approx((1.0, 2.0))


def test_back_end_noise_is_referred_through_the_conversion_gain():
    gain = 3.0
    backend = (2 / math.pi * gain) ** 2 * 2 * SOURCE
    parts = dsb_noise_factor({"source": {1: SOURCE}}, backend, gain)
    assert parts["shares"]["backend"] == pytest.approx(1.0)
    doubled = dsb_noise_factor({"source": {1: SOURCE}}, backend, 2 * gain)
    assert doubled["shares"]["backend"] == pytest.approx(0.25)


def test_bad_cascade_inputs_fail():
    with pytest.raises(DataError):
        dsb_noise_factor({"source": {3: SOURCE}}, 0.0, 1.0)
    with pytest.raises(DataError):
        dsb_noise_factor({"source": {1: SOURCE, 5: SOURCE}}, 0.0, 1.0)
    with pytest.raises(DataError):
        dsb_noise_factor({"cs": flat(SOURCE)}, 0.0, 1.0)
    with pytest.raises(DataError):
        dsb_noise_factor({"source": flat(SOURCE), "cs": {1: SOURCE}}, 0.0, 1.0)
    with pytest.raises(DataError):
        dsb_noise_factor({"source": flat(float("nan"))}, 0.0, 1.0)
    with pytest.raises(DataError):
        dsb_noise_factor({"source": flat(SOURCE)}, -1e-18, 1.0)
    with pytest.raises(DataError):
        dsb_noise_factor({"source": flat(SOURCE)}, 0.0, 0.0)


def test_figure_db():
    assert figure_db(2.0) == pytest.approx(3.0103, abs=1e-4)
    with pytest.raises(DataError):
        figure_db(0.5)
    with pytest.raises(DataError):
        figure_db(float("nan"))


# NGSPICE FILES

NAMES = [
    "frequency",
    "inoise_spectrum",
    "onoise.m.xfe.xlna.xmcs.msky130_fd_pr__nfet_01v8",
    "onoise.m.xfe.xlna.xmcs.msky130_fd_pr__nfet_01v8.id",
    "onoise.m.xfe.xlna.xmcs.msky130_fd_pr__nfet_01v8.1overf",
    "onoise_r.xsource.rsource",
    "onoise_r.xsource.rsource_thermal",
    "onoise_spectrum",
]


def test_raw_file_gives_device_densities(tmp_path):
    rows = [[915e6, 1e-9, 3e-9, 3e-9, 0.0, 4e-9, 4e-9, 5e-9], [2745e6, 2e-9, 6e-9, 6e-9, 0.0, 8e-9, 8e-9, 10e-9]]
    frequency, vectors = read_noise_raw(write_raw(tmp_path / "noise.raw", NAMES, rows))
    assert list(frequency) == [915e6, 2745e6]
    devices = device_densities(vectors)
    assert set(devices) == {"xfe.xlna.xmcs.msky130_fd_pr__nfet_01v8", "xsource.rsource"}
    assert devices["xsource.rsource"] == pytest.approx([16e-18, 64e-18])
    assert devices["xfe.xlna.xmcs.msky130_fd_pr__nfet_01v8"] == pytest.approx([9e-18, 36e-18])

    groups = group_densities(devices, [("source", ("xsource.rsource",)), ("cs", ("xfe.xlna.xmcs.",))], "rest")
    assert groups["source"] == pytest.approx([16e-18, 64e-18])
    assert groups["cs"] == pytest.approx([9e-18, 36e-18])
    assert groups["rest"] == 0.0
    with pytest.raises(DataError):
        group_densities(devices, [("sink", ("xfe.xlna.xrsink.",))], "rest")


def test_devices_that_do_not_add_up_fail(tmp_path):
    rows = [[915e6, 1e-9, 3e-9, 3e-9, 0.0, 4e-9, 4e-9, 6e-9]]
    _, vectors = read_noise_raw(write_raw(tmp_path / "noise.raw", NAMES, rows))
    with pytest.raises(DataError):
        device_densities(vectors)
    with pytest.raises(DataError):
        device_densities({"onoise_spectrum": np.array([1e-9]), "inoise_spectrum": np.array([1e-9])})


def test_missing_or_garbled_raw_fails(tmp_path):
    with pytest.raises(DataError):
        read_noise_raw(tmp_path / "absent.raw")
    good = [[915e6, 1e-9, 3e-9, 3e-9, 0.0, 4e-9, 4e-9, 5e-9]]
    with pytest.raises(DataError):
        read_noise_raw(write_raw(tmp_path / "integrated.raw", NAMES, good, plot="Integrated Noise"))
    with pytest.raises(DataError):
        read_noise_raw(write_raw(tmp_path / "short.raw", NAMES, [good[0][:-1]]))
    with pytest.raises(DataError):
        read_noise_raw(write_raw(tmp_path / "text.raw", NAMES, [good[0][:-1] + ["nan"]]))
    cut = write_raw(tmp_path / "cut.raw", NAMES, good)
    cut.write_text(cut.read_text().split("Values:")[0])
    with pytest.raises(DataError):
        read_noise_raw(cut)


# LNA GROUPS

LNA_PARTS = [("cg", ("xfe.xlna.xmcg.",)), ("cs", ("xfe.xlna.xmcs.",)), ("sink", ("xfe.xlna.xrsink.",))]
SCHEMATIC = {
    "xsource.rsource": 1.0,
    "xfe.xlna.xmcg.msky130_fd_pr__nfet_01v8": 2.0,
    "xfe.xlna.xmcs.msky130_fd_pr__nfet_01v8": 4.0,
    "xfe.xlna.xrsink.rbody": 8.0,
    "xfe.xlna.xrcg.rbody": 16.0,
    "xfe.xlna.xmcas.msky130_fd_pr__nfet_01v8": 32.0,
    "xfe.xtia.xm1.msky130_fd_pr__pfet_01v8_lvt": 64.0,
    "xsource.rbond": 128.0,
}
EXTRACTED = {
    "xsource.rsource": 1.0,
    "xfe.xlna.x7.msky130_fd_pr__nfet_01v8": 2.0,
    "xfe.xlna.x12.msky130_fd_pr__nfet_01v8": 4.0,
    "xfe.xlna.x3.rbody": 8.0,
    "xfe.xlna.x0.rbody": 16.0,
    "xfe.xlna.x31.msky130_fd_pr__nfet_01v8": 32.0,
    "xfe.xtia.xm1.msky130_fd_pr__pfet_01v8_lvt": 64.0,
    "xsource.rbond": 128.0,
}


def grouped(devices):
    """Groups and their densities at the first of two points, the second being twice the first."""
    arrays = {name: np.array([value, 2 * value]) for name, value in devices.items()}
    lna = lna_groups(arrays, "xfe.xlna.", LNA_PARTS)
    sums = group_densities(arrays, [("source", ("xsource.rsource",))] + lna + [("tia", ("xfe.xtia.",))], "other")
    assert all(value[1] == 2 * value[0] for value in sums.values())
    return lna, {name: value[0] for name, value in sums.items()}


def test_named_lna_keeps_its_breakdown():
    lna, sums = grouped(SCHEMATIC)
    assert [name for name, _ in lna] == ["cg", "cs", "sink", "lna_rest"]
    assert (sums["cg"], sums["cs"], sums["sink"], sums["lna_rest"]) == (2.0, 4.0, 8.0, 48.0)
    assert (sums["source"], sums["tia"], sums["other"]) == (1.0, 64.0, 128.0)


def test_extracted_lna_is_one_group():
    lna, sums = grouped(EXTRACTED)
    assert lna == [("lna", ("xfe.xlna.",))]
    assert sums["lna"] == 62.0
    assert (sums["source"], sums["tia"], sums["other"]) == (1.0, 64.0, 128.0)
    assert "cg" not in sums


def test_both_namings_give_the_same_lna_total():
    named, named_sums = grouped(SCHEMATIC)
    _, extracted_sums = grouped(EXTRACTED)
    assert sum(named_sums[name] for name, _ in named) == extracted_sums["lna"]


def test_partly_named_or_missing_lna_fails():
    partial = dict(EXTRACTED)
    partial["xfe.xlna.xmcs.msky130_fd_pr__nfet_01v8"] = 4.0
    with pytest.raises(DataError, match="cs"):
        lna_groups(partial, "xfe.xlna.", LNA_PARTS)
    without = {name: value for name, value in SCHEMATIC.items() if not name.startswith("xfe.xlna.")}
    with pytest.raises(DataError):
        lna_groups(without, "xfe.xlna.", LNA_PARTS)
