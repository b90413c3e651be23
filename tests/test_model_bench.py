import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from wurx.spicedata import DataError

ROOT = Path(__file__).resolve().parents[1]


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def write_wrdata(path, time, records):
    columns = []
    for record in records:
        columns += [time, record]
    np.savetxt(path, np.column_stack(columns))


def test_available_power_of_the_gain_test():
    assert bench.available_volts(-50) == pytest.approx(1e-3, rel=1e-9)
    assert bench.dbm(bench.available_volts(-37.5)) == pytest.approx(-37.5, abs=1e-9)


def test_two_tone_window_holds_whole_periods():
    assert bench.whole_periods(bench.IM3_FREQUENCY) == 1
    assert bench.whole_periods(bench.IF_FREQUENCY) == 2
    with pytest.raises(DataError):
        bench.whole_periods(1.5e6)


def test_follower_drive_pairs_each_follower_with_its_tia_input(tmp_path):
    frequency = bench.RF_FREQUENCY
    time = np.linspace(0, bench.DRIVE_STOP, 20001)
    phase = 2 * np.pi * frequency * time
    records = [0.2 * np.cos(phase), -0.1 * np.cos(phase), 0.3e-3 * np.sin(phase), -0.6e-3 * np.cos(phase)]
    write_wrdata(tmp_path / "drive_0.dat", time, records)
    found = bench.follower_drive(tmp_path, 0)
    assert found["cg"] == pytest.approx((0.2, 0.6e-3), rel=1e-4)
    assert found["cs"] == pytest.approx((0.1, 0.3e-3), rel=1e-4)


def test_follower_drive_fails_on_a_missing_or_short_record(tmp_path):
    with pytest.raises(DataError):
        bench.follower_drive(tmp_path, 0)
    time = np.linspace(0, bench.DRIVE_STOP / 2, 2001)
    write_wrdata(tmp_path / "drive_0.dat", time, [np.cos(time)] * 4)
    with pytest.raises(DataError):
        bench.follower_drive(tmp_path, 0)


def test_baseband_amplitude_is_the_differential_if_tone(tmp_path):
    time = np.linspace(0, bench.GAIN_STOP, 50001)
    phase = 2 * np.pi * bench.IF_FREQUENCY * time
    write_wrdata(tmp_path / "gain.dat", time, [0.5 + 0.01 * np.cos(phase), 0.5 - 0.01 * np.cos(phase) + 0.003 * np.cos(2 * phase)])
    assert bench.baseband_amplitude(tmp_path / "gain.dat") == pytest.approx(0.02, rel=1e-5)


def test_fit_deck_holds_the_lo_and_places_the_test_parts(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    text, plus, minus = bench.fit_deck(lambda plus, minus: bench.fit_steps(1.8, plus, minus))
    assert (plus, minus) == ("if_p", "if_n")
    assert "wurx_lo_source\n" not in text.split(".ends wurx_lo_source")[-1]
    assert "vlo_n lo_n 0 {vdd}" in text
    top = text.split(".subckt wurx_fe ")[1].split(".ends wurx_fe")[0]
    for line in ("vsense_rf_in rf_in rf_in_sense 0", "vsense_if_p if_p if_p_sense 0", "iinject_n vss i_n DC 0 AC 0"):
        assert line in top
    assert "\nxfvf_cg fvf_cg_in i_p " in top and "\nxfvf_cs fvf_cs_in i_n " in top
    assert "vdrive_cg fvf_cg_in out_cg DC 0 SIN(0 0 917000000.0)" in top
    assert text.count("echo \"lna ") == 16 and text.count("tran 10p") == len(bench.DRIVES)


def test_fit_deck_fails_without_a_single_place_to_change(tmp_path):
    with pytest.raises(DataError):
        bench.replace_once("a b a", "a", "c", "test")
    with pytest.raises(DataError):
        bench.extend_top(".subckt other\n.ends other", "r1 1 0 1")
