import math

import pytest

from wurx.cs_table import parse
from wurx.deck import Session, compose, expand, run, sense_ports, values
from wurx.spicedata import DataError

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


def test_trim_steps_put_trim0_on_the_lsb_and_refuse_a_bad_code():
    from wurx.deck import trim_steps

    assert "alter vtrim0 dc = 1.8\nalter vtrim1 dc = 0.0\nalter vtrim2 dc = 0.0\nalter vtrim3 dc = 0.0" in trim_steps(1, 1.8)
    assert "alter vtrim0 dc = 0.0\nalter vtrim1 dc = 0.0\nalter vtrim2 dc = 0.0\nalter vtrim3 dc = 1.71" in trim_steps(8, 1.71)
    with pytest.raises(DataError):
        trim_steps(16, 1.8)


# TRANSIENT FALLBACK OF THE OPERATING POINT
# Two stages of gain 1e4 in a negative feedback loop defeat gmin and source stepping in
# ngspice 45. The 1 nF pole keeps the fallback's transient short.
STEEP_LOOP = """steep loop
b1 x 0 v = 0.9 + 0.9*tanh(1e4*(v(b) - 0.3))
r1 x a 1k
c1 a 0 1n
b2 y 0 v = 0.9 + 0.9*tanh(1e4*(1 - v(a)))
r2 y b 1k
c2 b 0 10f
.control
op
let first = v(a)
let second = v(b)
echo "level 0 $&first $&second"
.endc
.end
"""


def test_run_refuses_the_transient_fallback(tmp_path):
    with pytest.raises(DataError, match="transient fallback"):
        run(STEEP_LOOP, "steep", tmp_path)
    log = (tmp_path / "steep.log").read_text()
    assert "source stepping failed" in log and "Transient op started" in log


def test_session_refuses_the_transient_fallback(tmp_path):
    with pytest.raises(DataError, match="transient fallback"):
        Session(STEEP_LOOP, "steep", tmp_path)
    assert "Transient op started" in (tmp_path / "steep.log").read_text()


def test_run_takes_an_operating_point_without_the_fallback(tmp_path):
    output = run(STEEP_LOOP.replace("1e4", "10"), "gentle", tmp_path)
    assert "transient op" not in output.lower()
    first, second = values(output, "level")[0]
    assert first == pytest.approx(0.9 + 0.9 * math.tanh(10 * (second - 0.3)), abs=1e-4)
    assert second == pytest.approx(0.9 + 0.9 * math.tanh(10 * (1 - first)), abs=1e-4)
