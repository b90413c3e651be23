import importlib.util
import shutil
from pathlib import Path

import pytest

from wurx.curves import write_sweep
from wurx.spicedata import DataError

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def plots():
    spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def model_run(folder, iip3="-10.0"):
    model = folder / "model" / "tt"
    model.mkdir(parents=True)
    shutil.copy(ROOT / "tests" / "cases" / "two_tone.csv", model / "two_tone.csv")
    (model / "command.log").write_text(f"gain_db = 28.0\niip3_dbm = {iip3}\n")
    return folder


def test_two_tone_plot_names_the_model_and_the_run(plots, tmp_path):
    fig = plots.two_tone(model_run(tmp_path), "run 1, LNA extracted")
    title = fig.axes[0].get_title()
    assert "model" in title and "run 1, LNA extracted" in title
    assert any("IIP3 -10.0 dBm" in text.get_text() for text in fig.axes[0].texts)


def test_two_tone_plot_without_its_file_fails(plots, tmp_path):
    model_run(tmp_path)
    (tmp_path / "model" / "tt" / "two_tone.csv").unlink()
    with pytest.raises(DataError, match="two_tone.csv"):
        plots.two_tone(tmp_path, "run 1, LNA extracted")


def test_gain_sweep_plot(plots, tmp_path):
    write_sweep(tmp_path / "gain_sweep.csv", [800, 917, 1000], [22.0, 28.0, 20.5])
    (tmp_path / "command.log").write_text("gain_f800_db = 22.000\ngain_f917_db = 28.000\ngain_f1000_db = 20.500\n")
    fig = plots.gain_sweep(tmp_path, "sweep 1, LNA extracted")
    assert fig.axes[0].lines[0].get_ydata().tolist() == [22.0, 28.0, 20.5]


def test_a_missing_run_writes_nothing_and_names_each_plot(plots, tmp_path):
    out = tmp_path / "plots"
    with pytest.raises(SystemExit) as failure:
        plots.main([str(model_run(tmp_path / "run")), "run 1, extracted", str(tmp_path / "sweep"), "sweep, extracted",
                    "--out", str(out)])
    message = str(failure.value)
    for name in ("s11.png", "nf_shares.png", "balance.png", "gain_sweep.png"):
        assert name in message
    assert "two_tone.png" not in message
    assert not out.exists()


def test_a_label_must_name_the_netlist(plots, tmp_path):
    with pytest.raises(SystemExit, match="schematic or the extracted"):
        plots.main([str(tmp_path), "run 1", str(tmp_path), "sweep, extracted", "--out", str(tmp_path / "plots")])
