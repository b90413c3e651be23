import importlib.util
import math
import re
from pathlib import Path

import numpy as np
import pytest

from wurx.model import half_path_gain, tia_transimpedance
from wurx.spicedata import DataError

ROOT = Path(__file__).resolve().parents[1]


def load_balance():
    spec = importlib.util.spec_from_file_location("balance", ROOT / "benches" / "balance.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


balance = load_balance()

# half-path admittance terms: a CS load whose legs come off as the bits rise, and a CG path that barely moves
CS_TERMS = [0.3 + 0.02j, -0.008 - 0.001j, -0.016 - 0.0015j, -0.031 - 0.003j, -0.065 - 0.006j]
CG_TERMS = [-0.25 - 0.03j, 0.0004 + 0.0002j, 0.0008 + 0.0004j, 0.0016 + 0.0008j, 0.0032 + 0.0016j]
RF_IN = 0.8 - 0.15j
ADMITTANCE = 0.018 + 0.004j
GM_CG = 2.6e-3 + 0.3e-3j
GM_CS = 3.1e-3 - 0.2e-3j
TIA_Z = tia_transimpedance(1.1e3, 14.5e-12, 2e6)


def fields(*values):
    return " ".join(f"{part:.12g}" for value in values for part in (value.real, value.imag))


def transistor_output(skip=None):
    lines = ["vcm 0 0.48"]
    for code in range(16):
        cg = half_path_gain(CG_TERMS, code) * RF_IN
        cs = half_path_gain(CS_TERMS, code) * RF_IN
        lines.append(f"point {code} {fields(cg, cs, RF_IN, ADMITTANCE * RF_IN)}")
    out_cg = half_path_gain(CG_TERMS, 8) * RF_IN
    out_cs = half_path_gain(CS_TERMS, 8) * RF_IN
    lines.append(f"cg_only 8 {fields(GM_CG * out_cg, out_cg)}")
    lines.append(f"cs_only 8 {fields(GM_CS * out_cs, out_cs)}")
    lines.append(f"tia 0 {fields(TIA_Z * 2e-6, 2e-6)}")
    return "\n".join(line for line in lines if not (skip and line.startswith(skip))) + "\n"


def write_record(path, amplitude, common=0.0, residue=0.0, stop=1.2e-6, points=6000):
    """wrdata of bb_p and bb_n: a 2 MHz differential tone, a 2 MHz common-mode tone and a 917 MHz residue."""
    time = np.linspace(0, stop, points)
    differential = amplitude * np.cos(2 * np.pi * 2e6 * time + 0.4) + residue * np.cos(2 * np.pi * 917e6 * time)
    shared = 0.5 + common * np.cos(2 * np.pi * 2e6 * time)
    rows = [f"{t:.12e} {p:.12e} {t:.12e} {n:.12e}" for t, p, n in zip(time, shared + differential / 2, shared - differential / 2)]
    path.write_text("\n".join(rows) + "\n")


# TRANSISTOR RUN STEPS

def test_trim_pins_follow_the_code_bits():
    steps = balance.sweep_steps(1.8).split("ac lin")
    code_five = steps[5]
    assert "alter vtrim0 dc = 1.8" in code_five and "alter vtrim1 dc = 0.0" in code_five
    assert "alter vtrim2 dc = 1.8" in code_five and "alter vtrim3 dc = 0.0" in code_five
    assert 'echo "point 5 ' in steps[6]
    assert "i(v.xfe.vsense_rf_in)" in steps[6]


def test_each_test_mode_reads_its_own_follower_at_the_held_input():
    steps = balance.follower_steps(1.71, "if_p", "if_n", code=12)
    trims = [steps.index(f"alter vtrim{bit} dc = {level}") for bit, level in enumerate([0.0, 0.0, 1.71, 1.71])]
    assert max(trims) < steps.index("ac lin")
    cg, cs = steps.split("alter vtest_cg dc = 0")
    assert "alter vtest_cg dc = 1.71" in cg and "vtest_cs" not in cg and 'echo "cg_only 12 ' in cg
    assert "real(i(v.xfe.vsense_if_n))" in cg and "real(v(xfe.out_cg))" in cg and "vsense_if_p" not in cg
    assert "alter vtest_cs dc = 1.71" in cs and "alter vtest_cs dc = 0" in cs and 'echo "cs_only 12 ' in cs
    assert "real(i(v.xfe.vsense_if_p))" in cs and "real(v(xfe.out_cs))" in cs and "vsense_if_n" not in cs


def test_tia_step_drives_a_differential_current_with_the_rf_off():
    steps = balance.tia_steps("if_p", "if_n")
    assert "alter @vrf_emf[acmag] = 0" in steps
    assert "alter @i.xfe.iinject_if_p[acmag]" in steps and "alter @i.xfe.iinject_if_n[acmag]" in steps
    assert "ac lin 1 2000000.0 2000000.0" in steps
    assert "real(i(v.xfe.vsense_if_p) - i(v.xfe.vsense_if_n))" in steps
    injection = balance.INJECTION.format(plus="if_p", minus="if_n")
    assert "iinject_if_p 0 if_p" in injection and "iinject_if_n if_n 0" in injection


def test_lines_go_at_the_end_of_the_named_subckt():
    text = ".subckt fe a b\nr1 a b 1k\n.ends fe\n.subckt other a\n.ends other\n"
    lines = balance.add_to_subckt(text, "fe", "i1 0 a dc 0\n").splitlines()
    assert lines.index("i1 0 a dc 0") == lines.index(".ends fe") - 1
    assert lines.index("i1 0 a dc 0") < lines.index(".subckt other a")
    with pytest.raises(DataError):
        balance.add_to_subckt(text, "missing", "i1 0 a dc 0")
    with pytest.raises(DataError):
        balance.add_to_subckt(text + ".ends fe\n", "fe", "i1 0 a dc 0")


def test_transistor_deck_senses_rf_in_and_the_tia(monkeypatch, tmp_path):
    for name in ("header", "netlist"):
        (tmp_path / f"{name}.spice").write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    deck = balance.transistor_deck("title", 1.8)
    top = deck[deck.index(".subckt wurx_fe") : deck.index(".ends wurx_fe")]
    for line in ("vsense_rf_in rf_in rf_in_sense 0", "vsense_if_p if_p if_p_sense 0", "iinject_if_p 0 if_p dc 0 ac 0"):
        assert line in top
    assert "STEPS" not in deck and 'echo "tia 0 ' in deck


# TRANSISTOR FIGURES

def test_figures_carry_each_block_into_its_own_card():
    outputs, parameters = balance.transistor_figures(transistor_output(), 1.71)
    assert outputs[3][0] == pytest.approx(half_path_gain(CG_TERMS, 3) * RF_IN)
    assert outputs[3][1] == pytest.approx(half_path_gain(CS_TERMS, 3) * RF_IN)

    lna = parameters["lna"]
    for index, (cg, cs) in enumerate(zip(CG_TERMS, CS_TERMS)):
        assert complex(lna[f"cg_y{index}_re"], lna[f"cg_y{index}_im"]) == pytest.approx(cg, abs=1e-9)
        assert complex(lna[f"cs_y{index}_re"], lna[f"cs_y{index}_im"]) == pytest.approx(cs, abs=1e-9)
    assert lna["g_in"] == pytest.approx(ADMITTANCE.real)
    assert lna["c_in"] == pytest.approx(ADMITTANCE.imag / (2 * math.pi * 917e6))

    assert complex(parameters["fvf_cg"]["gm_re"], parameters["fvf_cg"]["gm_im"]) == pytest.approx(GM_CG)
    assert complex(parameters["fvf_cs"]["gm_re"], parameters["fvf_cs"]["gm_im"]) == pytest.approx(GM_CS)
    assert parameters["fvf_cg"]["i_max"] == parameters["fvf_cs"]["i_max"] == balance.FOLLOWER_CURRENT_MAX
    assert parameters["tia"]["r2"] == pytest.approx(1.1e3, rel=1e-6)
    assert parameters["tia"]["c2"] == pytest.approx(14.5e-12, rel=1e-6)
    assert parameters["tia"]["vcm"] == pytest.approx(0.48)
    assert parameters["mixer"]["v_lo"] == pytest.approx(1.71)


def test_figures_fail_on_a_missing_or_garbled_line():
    for prefix in ("vcm", "point 7", "cg_only", "cs_only", "tia"):
        with pytest.raises(DataError):
            balance.transistor_figures(transistor_output(skip=prefix), 1.8)
    with pytest.raises(DataError):
        balance.transistor_figures(transistor_output().replace("vcm 0 0.48", "vcm 0 nan"), 1.8)
    with pytest.raises(DataError):
        balance.transistor_figures(transistor_output().replace("tia 0 ", "tia 0 1.0 x"), 1.8)
    with pytest.raises(DataError):
        balance.transistor_figures(transistor_output() + "point 3 1 0 1 0 1 0 1 0\n", 1.8)


def test_ratio_refuses_a_zero_or_a_nan():
    assert balance.ratio(2 + 2j, 1 + 1j, "x") == pytest.approx(2)
    with pytest.raises(DataError):
        balance.ratio(1, 0, "x")
    with pytest.raises(DataError):
        balance.ratio(0, 1, "x")
    with pytest.raises(DataError):
        balance.ratio(complex(1, math.nan), 1, "x")


def test_points_need_exactly_the_codes_asked_for():
    output = "cg_only 3 1e-3 -2e-3\ncs_only 3 4e-3 0\n"
    assert balance.points(output, "cg_only", 2, [3]) == {3: [complex(1e-3, -2e-3)]}
    with pytest.raises(DataError):
        balance.points(output, "cg_only", 2, [3, 4])
    with pytest.raises(DataError):
        balance.points(output, "cg_only", 4, [3])
    with pytest.raises(DataError):
        balance.points("cg_only 3 1e-3\n", "cg_only", 2, [3])


# BASEBAND READING

def test_baseband_reading_is_the_differential_tone_against_the_available_input(tmp_path):
    write_record(tmp_path / "a.dat", 10e-3, common=30e-3, residue=2e-3)
    assert balance.baseband_db(tmp_path / "a.dat", 0.2e-6) == pytest.approx(20.0, abs=0.01)
    write_record(tmp_path / "b.dat", 20e-3)
    assert balance.baseband_db(tmp_path / "b.dat", 0.2e-6) == pytest.approx(26.02, abs=0.01)


def test_baseband_reading_fails_on_a_missing_short_or_garbled_record(tmp_path):
    with pytest.raises(DataError):
        balance.baseband_db(tmp_path / "none.dat", 0.2e-6)
    write_record(tmp_path / "short.dat", 10e-3, stop=0.6e-6)
    with pytest.raises(DataError):
        balance.baseband_db(tmp_path / "short.dat", 0.2e-6)
    write_record(tmp_path / "bad.dat", 10e-3)
    text = (tmp_path / "bad.dat").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "bad.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(DataError):
        balance.baseband_db(tmp_path / "bad.dat", 0.2e-6)


class FakeSession:
    """Writes a baseband record for each reading, its amplitude set by the code and the asserted pin."""

    def __init__(self, folder, amplitudes):
        self.deck_path = folder / "model.sp"
        self.amplitudes = amplitudes
        self.asked = []

    def command(self, text):
        levels = {}
        for pin, level in re.findall(r"alter (vt\w+) dc = (\S+)", text):
            levels.setdefault(pin, level)
        code = sum(1 << bit for bit in range(4) if float(levels[f"vtrim{bit}"]) > 0)
        mode = "cg_only" if float(levels.get("vtest_cg", 0)) > 0 else "cs_only"
        assert float(levels.get({"cg_only": "vtest_cs", "cs_only": "vtest_cg"}[mode], 0)) == 0
        self.asked.append((code, mode))
        name = re.search(r"wrdata (\S+) v\(bb_p\) v\(bb_n\)", text).group(1)
        write_record(self.deck_path.parent / name, self.amplitudes[mode](code))
        return ""


def test_model_reader_reads_each_code_once_cg_first(tmp_path):
    session = FakeSession(tmp_path, {"cg_only": lambda code: 14e-3, "cs_only": lambda code: 1e-3 * (8 + code)})
    read = balance.ModelReader(session, 1.8)
    cg, cs = read(8)
    assert cg == pytest.approx(20 * math.log10(14), abs=0.01)
    assert cs == pytest.approx(20 * math.log10(16), abs=0.01)
    read(3)
    read(8)
    assert session.asked == [(8, "cg_only"), (8, "cs_only"), (3, "cg_only"), (3, "cs_only")]
    assert sorted(read.readings) == [3, 8]
    assert not list(tmp_path.glob("*.dat"))


def test_model_reader_fails_without_a_record(tmp_path):
    session = FakeSession(tmp_path, {"cg_only": lambda code: 1e-3, "cs_only": lambda code: 1e-3})
    session.command = lambda text: ""
    with pytest.raises(DataError):
        balance.ModelReader(session, 1.8)(8)


def test_trim_on_model_readings_follows_the_gap(tmp_path):
    # CS reading 0.25 dB a code, CG reading 1.5 dB above the CS reading at code 8
    table = [20 + 0.25 * code for code in range(16)]
    amplitudes = {
        "cg_only": lambda code: 1e-3 * 10 ** ((table[8] + 1.5) / 20),
        "cs_only": lambda code: 1e-3 * 10 ** (table[code] / 20),
    }
    read = balance.ModelReader(FakeSession(tmp_path, amplitudes), 1.8)
    assert balance.trim.choose_code(read, table) == 14
    amplitudes["cg_only"] = lambda code: 1e-3 * 10 ** ((table[8] - 1.5) / 20)
    read = balance.ModelReader(FakeSession(tmp_path, amplitudes), 1.8)
    assert balance.trim.choose_code(read, table) == 2
