import importlib.util
from pathlib import Path

import pytest

from wurx.cs_table import parse
from wurx.deck import Session, compose, expand, sense_ports, values
from wurx.spicedata import DataError

ROOT = Path(__file__).resolve().parents[1]


def load_balance():
    spec = importlib.util.spec_from_file_location("balance", ROOT / "benches" / "balance.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_nested_includes_are_expanded_from_the_root(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "a" / "outer.spice").write_text("r1 1 0 1k\n.include a/inner.spice\n")
    (tmp_path / "a" / "inner.spice").write_text("c1 1 0 1p\n")
    text = expand("title\n.include a/outer.spice\nv1 1 0 1", tmp_path)
    assert text.splitlines() == ["title", "r1 1 0 1k", "c1 1 0 1p", "v1 1 0 1"]


def test_missing_include_fails(tmp_path):
    with pytest.raises(DataError):
        expand(".include nothing.spice", tmp_path)


def test_compose_needs_the_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(DataError):
        compose("title", "r1 1 0 1k")


def test_values_by_index_and_garbled_lines():
    output = "noise\npoint 1 2.5 -3e-3\npoint 0 1 2\nother 0 5\n"
    assert values(output, "point") == {0: [1.0, 2.0], 1: [2.5, -3e-3]}
    with pytest.raises(DataError):
        values("point 0 1.0 nonsense\n", "point")
    with pytest.raises(DataError):
        values("point 0 1\npoint 0 2\n", "point")


def test_table_parse_needs_every_code_once():
    lines = [f"cs_read_code{code}_db = {20 + 0.25 * code}" for code in range(16)]
    assert parse("\n".join(reversed(lines))) == pytest.approx([20 + 0.25 * code for code in range(16)])
    with pytest.raises(DataError):
        parse("\n".join(lines[:-1]))
    with pytest.raises(DataError):
        parse("\n".join(lines[:3] + ["cs_read_code3_db = nan"] + lines[4:]))
    with pytest.raises(DataError):
        parse("\n".join(lines[:3] + ["cs_read_code3_db = 2O.75"] + lines[4:]))
    with pytest.raises(DataError):
        parse("\n".join(lines + ["cs_read_code3_db = 20.75"]))
    with pytest.raises(DataError):
        parse("\n".join(lines).replace("cs_read_code0_db = 20.0", "cs_read_code0_db = 99"))


# TIA INPUT AMMETERS

TOP = """* top
.subckt fe a b out vss
xmix a b if_p if_n vss mixer
xtia if_p if_n out out vss tia gain=2
.ends fe
.subckt other if_p if_n
xtia if_p if_n x x 0 tia
.ends other
"""


def test_ammeters_go_between_the_nets_and_the_instance():
    text, nets = sense_ports(TOP, "fe", "tia", 2)
    assert nets == ["if_p", "if_n"]
    lines = text.splitlines()
    assert "vsense_if_p if_p if_p_sense 0" in lines
    assert "vsense_if_n if_n if_n_sense 0" in lines
    assert "xtia if_p_sense if_n_sense out out vss tia gain=2" in lines
    assert "xmix a b if_p if_n vss mixer" in lines
    assert "xtia if_p if_n x x 0 tia" in lines

    text, nets = sense_ports(TOP.replace("xtia if_p if_n out", "xtia if_n if_p out"), "fe", "tia", 2)
    assert nets == ["if_n", "if_p"]
    assert "xtia if_n_sense if_p_sense out out vss tia gain=2" in text.splitlines()


def test_ammeters_need_one_plain_instance():
    with pytest.raises(DataError):
        sense_ports(TOP, "nothing", "tia", 2)
    with pytest.raises(DataError):
        sense_ports(TOP, "fe", "lna", 2)
    with pytest.raises(DataError):
        sense_ports(TOP.replace("xmix a b if_p if_n vss mixer", "xtia2 a b c d vss tia"), "fe", "tia", 2)
    with pytest.raises(DataError):
        sense_ports(TOP.replace("gain=2", "\n+ gain=2"), "fe", "tia", 2)
    with pytest.raises(DataError):
        sense_ports(TOP.replace("xtia if_p if_n out", "xtia if_p if_p out"), "fe", "tia", 2)
    with pytest.raises(DataError):
        sense_ports(TOP.replace(".ends fe", ""), "fe", "tia", 2)


# NGSPICE SESSION

DIVIDER = "divider\nv1 1 0 dc 1\nr1 1 2 1k\nr2 2 0 1k\n.control\nop\nlet x = v(2)\necho \"first $&x\"\n.endc\n.end\n"


def test_session_keeps_one_run_across_commands(tmp_path):
    with Session(DIVIDER, "divider", tmp_path) as session:
        assert "first 0.5" in session.opening.splitlines()
        output = session.command("alter r2 = 3k\nop\nlet x = v(2)\necho \"point 1 $&x\"")
        assert values(output, "point")[1] == pytest.approx([0.75])
        output = session.command("alter r1 = 3k\nop\nlet x = v(2)\necho \"point 2 $&x\"")
        assert values(output, "point")[2] == pytest.approx([0.5])
    assert "point 2 0.5" in (tmp_path / "divider.log").read_text()


def test_session_fails_on_an_error(tmp_path):
    with pytest.raises(DataError):
        with Session(DIVIDER, "divider", tmp_path) as session:
            session.command("nonsense 1 2")
    with pytest.raises(DataError):
        Session(DIVIDER.replace("r2 2 0 1k", "x2 2 0 nowhere"), "broken", tmp_path)


# BALANCE STEPS

def test_trim_pins_follow_the_code_bits():
    balance = load_balance()
    steps = balance.sweep_steps(1.8).split("ac lin")
    code_five = steps[5]
    assert "alter vtrim0 dc = 1.8" in code_five and "alter vtrim1 dc = 0.0" in code_five
    assert "alter vtrim2 dc = 1.8" in code_five and "alter vtrim3 dc = 0.0" in code_five
    assert "echo \"point 5 " in steps[6]


def test_each_test_mode_asserts_its_own_pin_alone():
    balance = load_balance()
    steps = balance.reading_steps(12, 1.71, "if_p", "if_n")
    trims = [steps.index(f"alter vtrim{bit} dc = {level}") for bit, level in enumerate([0.0, 0.0, 1.71, 1.71])]
    assert max(trims) < steps.index("ac lin")
    cg, cs = steps.split("alter vtest_cg dc = 0")
    assert "alter vtest_cg dc = 1.71" in cg and "vtest_cs" not in cg and "echo \"cg_only 12 " in cg
    assert "alter vtest_cs dc = 1.71" in cs and "alter vtest_cs dc = 0" in cs and "echo \"cs_only 12 " in cs
    assert "let tia = i(v.xfe.vsense_if_p) - i(v.xfe.vsense_if_n)" in cg
    only_cs = balance.reading_steps(3, 1.8, "if_p", "if_n", ("cs_only",))
    assert "vtest_cg" not in only_cs and "cs_only 3" in only_cs


def test_readings_in_db_of_milliamps_per_volt():
    balance = load_balance()
    assert balance.reading_db(10e-3) == pytest.approx(20.0)
    assert balance.reading_db(-10e-3j) == pytest.approx(20.0)
    assert balance.reading_db(20e-3) - balance.reading_db(10e-3) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(DataError):
        balance.reading_db(0)
    with pytest.raises(DataError):
        balance.reading_db(complex(float("nan"), 0))


def test_points_need_exactly_the_codes_asked_for():
    balance = load_balance()
    output = "cg_only 3 1e-3 -2e-3\ncs_only 3 4e-3 0\n"
    assert balance.points(output, "cg_only", 2, [3]) == {3: [complex(1e-3, -2e-3)]}
    with pytest.raises(DataError):
        balance.points(output, "cg_only", 2, [3, 4])
    with pytest.raises(DataError):
        balance.points(output, "cg_only", 4, [3])
    with pytest.raises(DataError):
        balance.points("cg_only 3 1e-3\n", "cg_only", 2, [3])
