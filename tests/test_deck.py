import importlib.util
from pathlib import Path

import pytest

from wurx.cs_table import parse
from wurx.deck import compose, expand, values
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


def test_table_parse_needs_every_code_in_order():
    lines = [f"g_cs_code{code} = {10 + 0.25 * code}" for code in range(16)]
    assert parse("\n".join(lines))[15] == pytest.approx(13.75)
    with pytest.raises(DataError):
        parse("\n".join(lines[:-1]))
    with pytest.raises(DataError):
        parse("\n".join(lines[:3] + ["g_cs_code3 = nan"] + lines[4:]))
    with pytest.raises(DataError):
        parse("\n".join(reversed(lines)).replace("g_cs_code0 = 10.0", "g_cs_code0 = 99"))


def test_trim_pins_follow_the_code_bits():
    balance = load_balance()
    steps = balance.control_steps(1.8).split("ac lin")
    code_five = steps[5]
    assert "alter vtrim0 dc = 1.8" in code_five and "alter vtrim1 dc = 0.0" in code_five
    assert "alter vtrim2 dc = 1.8" in code_five and "alter vtrim3 dc = 0.0" in code_five
    assert "echo \"point 5 " in steps[6]
