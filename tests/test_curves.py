import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from wurx.curves import (
    balance_samples,
    intercept_lines,
    model_iip3,
    noise_shares,
    parse_figures,
    read_figures,
    read_sweep,
    read_two_tone,
    wakeup_names,
    write_sweep,
)
from wurx.spicedata import DataError

ROOT = Path(__file__).resolve().parents[1]
TWO_TONE = ROOT / "tests" / "cases" / "two_tone.csv"


def load_sweep_bench():
    spec = importlib.util.spec_from_file_location("gain_sweep", ROOT / "benches" / "gain_sweep.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# FIGURES IN LOGS
def test_figures_by_name():
    text = "note: a = b = c\ngain_db = 28.05\n  nf_dsb_db = -1.5e-1\nbad line = \n"
    assert parse_figures(text) == {"gain_db": 28.05, "nf_dsb_db": -0.15}


@pytest.mark.parametrize("text", ["gain_db = 2O.5\n", "gain_db = nan\n", "gain_db = 1\ngain_db = 2\n"])
def test_garbled_or_repeated_figures_fail(text):
    with pytest.raises(DataError):
        parse_figures(text)


def test_a_missing_log_or_figure_fails(tmp_path):
    with pytest.raises(DataError):
        read_figures(tmp_path / "none.log", ["gain_db"])
    (tmp_path / "run.log").write_text("gain_db = 1\n")
    with pytest.raises(DataError, match="nf_db"):
        read_figures(tmp_path / "run.log", ["gain_db", "nf_db"])


# GAIN SWEEP
def sweep_folder(folder, rf_mhz, gains, printed=None):
    folder.mkdir(exist_ok=True)
    write_sweep(folder / "gain_sweep.csv", rf_mhz, gains)
    printed = gains if printed is None else printed
    (folder / "command.log").write_text("".join(f"gain_f{rf}_db = {gain:.3f}\n" for rf, gain in zip(rf_mhz, printed)))
    return folder


def test_sweep_reads_back(tmp_path):
    folder = sweep_folder(tmp_path / "run", [800, 917, 1000], [22.5, 28.0, 19.25])
    rf_mhz, gains = read_sweep(folder)
    assert rf_mhz.tolist() == [800, 917, 1000]
    assert gains.tolist() == [22.5, 28.0, 19.25]
    assert (folder / "gain_sweep.csv").read_text().splitlines()[2] == "917,915,28.0000"


def test_sweep_that_disagrees_with_its_log_fails(tmp_path):
    folder = sweep_folder(tmp_path / "run", [800, 917, 1000], [22.5, 28.0, 19.25], printed=[22.5, 19.25, 28.0])
    with pytest.raises(DataError, match="differs"):
        read_sweep(folder)


def test_sweep_with_a_wrong_lo_or_order_fails(tmp_path):
    folder = sweep_folder(tmp_path / "run", [800, 917], [22.5, 28.0])
    (folder / "gain_sweep.csv").write_text("rf_mhz,lo_mhz,gain_db\n800,798,22.5\n917,919,28.0\n")
    with pytest.raises(DataError, match="LO"):
        read_sweep(folder)
    (folder / "gain_sweep.csv").write_text("rf_mhz,lo_mhz,gain_db\n917,915,28.0\n800,798,22.5\n")
    with pytest.raises(DataError, match="increasing"):
        read_sweep(folder)


def test_missing_or_garbled_sweep_fails(tmp_path):
    with pytest.raises(DataError):
        read_sweep(tmp_path)
    folder = sweep_folder(tmp_path / "run", [800, 917], [22.5, 28.0])
    (folder / "gain_sweep.csv").write_text("rf_mhz,lo_mhz,gain_db\n800,798,22.5\n917,915,x\n")
    with pytest.raises(DataError, match="garbled"):
        read_sweep(folder)
    (folder / "gain_sweep.csv").write_text("rf,gain\n800,22.5\n917,28.0\n")
    with pytest.raises(DataError, match="header"):
        read_sweep(folder)


def test_lo_follows_the_rf():
    bench = load_sweep_bench()
    text = "xload bb_p bb_n wurx_bb_load\nxlo  lo_p lo_n 0   wurx_lo_source\n"
    lines = bench.retune_lo(text, 915e6).splitlines()
    assert lines == ["xload bb_p bb_n wurx_bb_load", "xlo lo_p lo_n 0 wurx_lo_source lo_freq=915000000"]


@pytest.mark.parametrize("text", ["xload bb_p bb_n wurx_bb_load\n", "xlo lo_p lo_n 0 wurx_lo_source\n" * 2])
def test_lo_instance_missing_or_repeated_fails(text):
    with pytest.raises(DataError):
        load_sweep_bench().retune_lo(text, 915e6)


# NOISE SHARES
NOISE_LOG = """note: the LNA's devices cannot be named (extracted), so its noise is one group
noise_factor = 4.0711
f_lna = 1.2794
f_source = 1.0000
f_followers = 0.5260
f_other = 0.0119
f_folded = 0.3403
f_backend = 0.9133
"""


def test_noise_shares_add_up(tmp_path):
    (tmp_path / "command.log").write_text(NOISE_LOG)
    shares, factor = noise_shares(tmp_path / "command.log")
    assert factor == 4.0711
    assert list(shares) == ["source", "lna", "followers", "other", "folded", "backend"]
    assert shares["lna"] == 1.2794
    assert shares["backend"] == 0.9133


def test_noise_shares_that_miss_a_part_fail(tmp_path):
    (tmp_path / "command.log").write_text(NOISE_LOG.replace("f_folded = 0.3403", "f_folded = 0.0403"))
    with pytest.raises(DataError, match="add up"):
        noise_shares(tmp_path / "command.log")
    (tmp_path / "command.log").write_text(NOISE_LOG.replace("f_backend = 0.9133\n", ""))
    with pytest.raises(DataError, match="f_backend"):
        noise_shares(tmp_path / "command.log")


# BALANCE SAMPLES
def balance_folder(folder, counts):
    for corner, count in counts.items():
        for sample in range(1, count + 1):
            run = folder / f"{corner}_sample_{sample}"
            run.mkdir(parents=True)
            offset = 10.0 if corner == "ss_hot" else 0.0
            run.joinpath("command.log").write_text(
                f"note: x\ntrimmed_gain_db = {offset + 0.01 * sample:.4f}\nuntrimmed_gain_db = {offset + 0.1 * sample:.4f}\n"
            )
    return folder


def test_samples_come_in_sample_order(tmp_path):
    folder = balance_folder(tmp_path / "balance", {"tt": 12, "ss_hot": 12})
    samples = balance_samples(folder, ["tt", "ss_hot"], ["trimmed_gain_db", "untrimmed_gain_db"])
    assert samples["tt"]["trimmed_gain_db"] == pytest.approx(0.01 * np.arange(1, 13))
    assert samples["ss_hot"]["untrimmed_gain_db"] == pytest.approx(10 + 0.1 * np.arange(1, 13))


def test_a_gap_or_uneven_samples_fail(tmp_path):
    folder = balance_folder(tmp_path / "gap", {"tt": 3, "ss_hot": 3})
    shutil.rmtree(folder / "tt_sample_2")
    with pytest.raises(DataError, match="tt"):
        balance_samples(folder, ["tt", "ss_hot"], ["trimmed_gain_db"])
    folder = balance_folder(tmp_path / "uneven", {"tt": 3, "ss_hot": 2})
    with pytest.raises(DataError, match="different numbers"):
        balance_samples(folder, ["tt", "ss_hot"], ["trimmed_gain_db"])


def test_a_missing_corner_or_figure_fails(tmp_path):
    folder = balance_folder(tmp_path / "balance", {"tt": 2})
    with pytest.raises(DataError, match="ss_hot"):
        balance_samples(folder, ["tt", "ss_hot"], ["trimmed_gain_db"])
    with pytest.raises(DataError, match="trimmed_phase_deg"):
        balance_samples(folder, ["tt"], ["trimmed_gain_db", "trimmed_phase_deg"])
    with pytest.raises(DataError):
        balance_samples(tmp_path / "none", ["tt"], ["trimmed_gain_db"])


# WAKE-UP NAMES
def test_wakeup_names_from_the_post_command():
    command = (
        "cd /work && bash -e -o pipefail -c 'python3 -m wurx.wakeup $SIGNOFF_DIR/ref.dat $SIGNOFF_DIR/wake.dat "
        "0.1e-6 bb_p bb_n vcm lna_cg'\n"
    )
    assert wakeup_names(command) == ["bb_p", "bb_n", "vcm", "lna_cg"]


@pytest.mark.parametrize("command", ["python3 -m wurx.loop a.dat", "python3 -m wurx.wakeup a.dat b.dat 0.1e-6", ""])
def test_wakeup_command_without_names_fails(command):
    with pytest.raises(DataError):
        wakeup_names(command)


# TWO TONES
def test_two_tone_case_reads_back():
    available, fundamental, im3 = read_two_tone(TWO_TONE)
    assert available[0] == -60 and available[-1] == -20
    assert fundamental[2] == -32 and im3[2] == -112


@pytest.mark.parametrize("text", [
    "available_dbm,im3_dbv,fundamental_dbv\n-60,-142,-42\n-55,-127,-37\n-50,-112,-32\n",
    "available_dbm,fundamental_dbv,im3_dbv\n-60,-42,-142\n-55,-37\n-50,-32,-112\n",
    "available_dbm,fundamental_dbv,im3_dbv\n-60,-42,-142\n-55,-37,-127\n",
    "",
])
def test_garbled_two_tone_files_fail(tmp_path, text):
    (tmp_path / "two_tone.csv").write_text(text)
    with pytest.raises(DataError):
        read_two_tone(tmp_path / "two_tone.csv")


def test_missing_two_tone_file_fails(tmp_path):
    with pytest.raises(DataError, match="no such file"):
        read_two_tone(tmp_path / "two_tone.csv")


def test_iip3_printed_once(tmp_path):
    (tmp_path / "command.log").write_text("gain_db = 28\niip3_dbm = -10.5\n")
    (tmp_path / "command.log.cmd").write_text("iip3_dbm = 3\n")
    assert model_iip3(tmp_path) == -10.5
    (tmp_path / "post.log").write_text("iip3_dbm = -9\n")
    with pytest.raises(DataError, match="2 times"):
        model_iip3(tmp_path)


def test_no_iip3_fails(tmp_path):
    (tmp_path / "command.log").write_text("gain_db = 28\n")
    with pytest.raises(DataError, match="0 times"):
        model_iip3(tmp_path)


def test_asymptotes_meet_at_the_intercept():
    available, fundamental, im3 = read_two_tone(TWO_TONE)
    output, lines = intercept_lines(available, fundamental, -10)
    assert output == pytest.approx(8)
    wanted, third = lines(available)
    assert wanted == pytest.approx(fundamental)
    assert third == pytest.approx(im3)
    output, lines = intercept_lines(available[::-1], fundamental[::-1], -12)
    assert output == pytest.approx(6)
    assert lines([-50])[1] == pytest.approx([6 + 3 * (-38)])
