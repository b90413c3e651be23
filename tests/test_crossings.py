import pytest

from wurx.crossings import corner_results, load_config, main, read_table, read_values, render, schematic_cells, verdict
from wurx.spicedata import DataError

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
LIMITS = """kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "s11"
figure = "s11.s11_max_db"
max = -10
unit = "dB"
about = "S11 from 800 to 1000 MHz"

[[spec]]
name = "gain"
figure = "conv_gain.gain_db"
min = 20
unit = "dB"
about = "Conversion gain"

[[spec]]
name = "wakeup"
figure = "wakeup.t_wake_us"
max = 2
unit = "us"
about = "Wake-up time"
"""
CROSSINGS = """include = "limits.toml"

[[corner]]
name = "cold"
process = "ff"
vdd = 1.89
temp = -20
res = "low"
cap = "low"

[[corner]]
name = "skew"
process = "sf"
vdd = 1.8
temp = 27
"""


def write_corner(folder, s11, gain, gain_status="met on the schematic"):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    rows = [f"| S11 from 800 to 1000 MHz | at most -10 | {s11} | dB | x | {s11} | {s11} | met on the schematic |"]
    rows.append(f"| Conversion gain | at least 20 | {gain if gain is not None else ''} | dB | x | | | {gain_status} |")
    (spec / "table.md").write_text(HEADER + "\n".join(rows) + "\n")
    values = ["row,where,value,unit,netlist", f"s11,{folder.name},{s11},dB,schematic"]
    if gain is not None:
        values.append(f"gain,{folder.name},{gain},dB,schematic")
    (spec / "values.csv").write_text("\n".join(values) + "\n")


@pytest.fixture
def project(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "crossings.toml").write_text(CROSSINGS)
    return tmp_path


def test_config_gives_its_own_corners_and_every_row(project):
    corners, rows = load_config("crossings.toml", project)
    assert [corner["name"] for corner in corners] == ["cold", "skew"]
    assert rows["gain"]["min"] == 20 and rows["s11"]["figure"] == "s11.s11_max_db"
    (project / "bad.toml").write_text(CROSSINGS.replace('include = "limits.toml"', 'include = "none.toml"'))
    with pytest.raises(DataError):
        load_config("bad.toml", project)
    (project / "twice.toml").write_text('include = "limits.toml"\n' + LIMITS.split("[[spec]]", 1)[0] + "[[spec]]" + LIMITS.split("[[spec]]")[1])
    with pytest.raises(DataError):
        load_config("twice.toml", project)


def test_rows_of_the_benches_run_with_their_status(project):
    _, rows = load_config("crossings.toml", project)
    write_corner(project / "cold", -19.5, 18.2, "missed on the schematic")
    results = corner_results(project / "cold", "cold", rows, ["s11", "conv_gain"])
    assert [result["row"] for result in results] == ["s11", "gain"]
    assert results[0]["values"] == [-19.5] and results[1]["values"] == [18.2]
    assert results[1]["limit"] == "at least 20" and verdict(results[1]["status"]) == "missed"
    assert verdict(results[0]["status"]) == "met" and results[0]["netlists"] == ["schematic"]

    write_corner(project / "skew", -18.0, None, "not measured")
    results = corner_results(project / "skew", "skew", rows, ["s11", "conv_gain"])
    assert results[1]["values"] == [] and verdict(results[1]["status"]) == "no figure"


def test_a_table_that_lacks_a_row_or_holds_another_fails(project):
    _, rows = load_config("crossings.toml", project)
    write_corner(project / "cold", -19.5, 21.0)
    with pytest.raises(DataError):
        corner_results(project / "cold", "cold", rows, ["s11", "conv_gain", "wakeup"])
    with pytest.raises(DataError):
        corner_results(project / "cold", "cold", rows, ["s11"])
    with pytest.raises(DataError):
        corner_results(project / "cold", "skew", rows, ["s11", "conv_gain"])


def test_garbled_tables_and_values_fail(tmp_path):
    (tmp_path / "table.md").write_text(HEADER + "| S11 | at most -10 | -19 |\n")
    with pytest.raises(DataError):
        read_table(tmp_path / "table.md")
    (tmp_path / "table.md").write_text("| Row | Limit |\n|---|---|\n")
    with pytest.raises(DataError):
        read_table(tmp_path / "table.md")
    with pytest.raises(DataError):
        read_table(tmp_path / "none.md")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\ns11,tt,-1x9,dB,schematic\n")
    with pytest.raises(DataError):
        read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\ns11,tt,-19,dB,schematic\ns11,tt\n")
    with pytest.raises(DataError):
        read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nstart,tt,0.13,us,schematic\nstart,tt,0,us,schematic\n")
    assert [value["value"] for value in read_values(tmp_path / "values.csv")["start"]] == [0.13, 0.0]


def test_document_marks_misses_in_either_corner(project):
    corners, rows = load_config("crossings.toml", project)
    write_corner(project / "cold", -19.5, 18.2, "missed on the schematic")
    write_corner(project / "skew", -18.0, 23.1)
    results = {name: corner_results(project / name, name, rows, ["s11", "conv_gain"]) for name in ("cold", "skew")}
    commands = {"cold": "signoff sim x --corner cold", "skew": "signoff sim x --corner skew"}
    text = render(corners, results, commands, "a" * 40, [])
    assert text.splitlines()[0].startswith("Generated by")
    assert "| gain | conv_gain.gain_db | at least 20 | dB | **18.2** | 23.1 |" in text
    assert "- gain at cold: 18.2 dB against at least 20 (missed on the schematic)" in text
    assert "gain at skew" not in text
    assert "| cold | ff, 1.89 V, -20 C, R/C low |" in text and "| skew | sf, 1.8 V, 27 C, R/C typical |" in text

    write_corner(project / "other", -19.5, 23.0)
    swapped = {"cold": results["skew"], "skew": corner_results(project / "cold", "cold", rows, ["s11", "conv_gain"])}
    text = render(corners, swapped, commands, "a" * 40, ["M wurx/deck.py"])
    assert "| gain | conv_gain.gain_db | at least 20 | dB | 23.1 | **18.2** |" in text
    assert "- gain at skew: 18.2 dB" in text


def test_whole_run_writes_the_document_and_fails_without_a_figure(project, tmp_path, monkeypatch):
    import wurx.crossings as crossings

    monkeypatch.setattr(crossings, "ROOT", project)
    monkeypatch.setattr(crossings, "BLOCKS", [("lna", "s11", "S11"), ("mixer", "conv_gain", "gain")])
    runs = project / "runs"
    write_corner(runs / "cold", -19.5, 21.0)
    write_corner(runs / "skew", -18.0, None, "not measured")
    (runs / "commit").write_text("b" * 40 + "\n")
    (runs / "changes").write_text("")
    for name in ("cold", "skew"):
        (runs / f"{name}.cmd").write_text(f"signoff sim crossings.toml s11 conv_gain --corner {name}\n")
        (runs / f"{name}.log").write_text(f"row s11, met\nNot a sign-off. Schematic of bias, tia; runs in runs/{name}/spec\n")
    output = tmp_path / "crossings.md"
    assert main([str(runs), str(output), "crossings.toml", "s11", "conv_gain"]) == 1
    text = output.read_text()
    assert "The cells bias, tia were simulated from their schematics" in text
    assert "- gain at skew: no figure against at least 20 (not measured)" in text
    assert "`signoff sim crossings.toml s11 conv_gain --corner cold`" in text

    (runs / "commit").write_text("not a commit\n")
    with pytest.raises(DataError):
        main([str(runs), str(output), "crossings.toml", "s11", "conv_gain"])
    with pytest.raises(DataError):
        main([str(runs), str(output), "crossings.toml", "s11"])


def test_a_row_with_two_figures_lists_both_in_order(project):
    corners, rows = load_config("crossings.toml", project)
    for name, first, second in (("cold", "0.134", "0"), ("skew", "0", "0.2")):
        spec = project / name / "spec"
        spec.mkdir(parents=True)
        (spec / "table.md").write_text(HEADER + "| Wake-up time | at most 2 | x | us | x | | | met on the schematic |\n")
        (spec / "values.csv").write_text(f"row,where,value,unit,netlist\nwakeup,{name},{first},us,schematic\nwakeup,{name},{second},us,schematic\n")
    results = {name: corner_results(project / name, name, rows, ["wakeup"]) for name in ("cold", "skew")}
    text = render(corners, results, {"cold": "a", "skew": "b"}, "c" * 40, [])
    assert "| wakeup | wakeup.t_wake_us | at most 2 | us | 0.134 / 0 | 0 / 0.2 |" in text


def test_schematic_cells_come_from_the_log_and_a_missing_line_fails(tmp_path):
    log = tmp_path / "cold.log"
    log.write_text("Not a sign-off. Schematic of wurx_tia, wurx_bias and wurx_fvf; runs in build/x/spec\n")
    assert schematic_cells(log) == ["wurx_bias", "wurx_fvf", "wurx_tia"]
    log.write_text("row gain, met\n")
    with pytest.raises(DataError):
        schematic_cells(log)
    with pytest.raises(DataError):
        schematic_cells(tmp_path / "none.log")


def write_sampled(folder, worst, samples, where=None):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text(HEADER + f"| Wake-up time | at most 2 | {worst} | us | x | | | met on the schematic |\n")
    lines = [f"wakeup,{where or folder.name} sample {index},{value},us,schematic" for index, value in enumerate(samples, start=1)]
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")


def test_a_sampled_row_gives_the_worst_sample_of_the_table(project):
    corners, rows = load_config("crossings.toml", project)
    write_sampled(project / "cold", "1.5", [0.2, 1.5, 0.7])
    write_sampled(project / "skew", "0.9", [0.9, 0.3])
    results = {name: corner_results(project / name, name, rows, ["wakeup"]) for name in ("cold", "skew")}
    assert results["cold"][0]["values"] == [1.5] and results["cold"][0]["samples"] == 3
    assert results["skew"][0]["values"] == [0.9] and results["skew"][0]["samples"] == 2
    text = render(corners, results, {"cold": "a", "skew": "b"}, "c" * 40, [])
    assert "| wakeup | wakeup.t_wake_us | at most 2 | us | 1.5 (worst of 3) | 0.9 (worst of 2) |" in text


def test_a_sample_of_another_corner_or_a_worst_that_is_no_sample_fails(project):
    _, rows = load_config("crossings.toml", project)
    write_sampled(project / "cold", "1.5", [0.2, 1.5], where="skew")
    with pytest.raises(DataError):
        corner_results(project / "cold", "cold", rows, ["wakeup"])
    write_sampled(project / "skew", "3.0", [0.2, 1.5])
    with pytest.raises(DataError):
        corner_results(project / "skew", "skew", rows, ["wakeup"])
    write_sampled(project / "hot", "", [0.2, 1.5])
    with pytest.raises(DataError):
        corner_results(project / "hot", "hot", rows, ["wakeup"])

    write_sampled(project / "mixed", "1.5", [0.2, 1.5])
    values = project / "mixed" / "spec" / "values.csv"
    values.write_text(values.read_text() + "wakeup,mixed,0.4,us,schematic\n")
    with pytest.raises(DataError):
        corner_results(project / "mixed", "mixed", rows, ["wakeup"])
