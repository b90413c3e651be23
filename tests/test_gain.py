import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from wurx.gain import main
from wurx.spicedata import DataError

TIME = np.linspace(0, 2e-6, 4001)
VCM = 0.9


def record(path, positive, negative):
    rows = [f"{t:.12e} {p:.12e} {t:.12e} {n:.12e}" for t, p, n in zip(TIME, positive, negative)]
    path.write_text("\n".join(rows) + "\n")
    return str(path)


def tone(amplitude, phase=0.0):
    return amplitude * np.cos(2 * np.pi * 2e6 * TIME + phase)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


def test_differential_tone_gives_the_exact_gain(tmp_path, capsys):
    # 10 mV differential, split unevenly, so a sum of the outputs reads 6 dB low
    path = record(tmp_path / "gain.dat", VCM + tone(7.5e-3, 0.3), VCM - tone(2.5e-3, 0.3))
    main([path, "gain_db", "0.5e-6"])
    printed = figures(capsys.readouterr().out)
    assert printed["gain_db"] == pytest.approx(20.0, abs=1e-3)
    assert printed["gain_if_mv"] == pytest.approx(10.0, abs=1e-3)


def test_available_voltage_sets_the_reference(tmp_path, capsys):
    path = record(tmp_path / "gain.dat", VCM + tone(5e-3), VCM - tone(5e-3))
    main([path, "conv_db", "0.2e-6", "0.5e-3"])
    assert figures(capsys.readouterr().out)["conv_db"] == pytest.approx(20 * np.log10(20.0), abs=1e-3)


def test_tone_at_another_frequency_reads_near_zero(tmp_path, capsys):
    path = record(tmp_path / "gain.dat", VCM + 5e-3 * np.cos(2 * np.pi * 3e6 * TIME), np.full(TIME.size, VCM))
    main([path, "gain_db", "0.5e-6"])
    assert figures(capsys.readouterr().out)["gain_if_mv"] < 1e-3


def test_window_outside_the_record_fails(tmp_path):
    path = record(tmp_path / "gain.dat", VCM + tone(5e-3), VCM - tone(5e-3))
    with pytest.raises(DataError, match="outside the record"):
        main([path, "gain_db", "1.5e-6"])
    with pytest.raises(DataError, match="outside the record"):
        main([path, "gain_db", "-0.1e-6"])


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(DataError, match="no such file"):
        main([str(tmp_path / "none.dat"), "gain_db", "0.5e-6"])
    path = record(tmp_path / "gain.dat", VCM + tone(5e-3), VCM - tone(5e-3))
    lines = (tmp_path / "gain.dat").read_text().splitlines()
    (tmp_path / "short.dat").write_text("\n".join(lines[:10] + [lines[10].rsplit(" ", 1)[0]] + lines[11:]) + "\n")
    with pytest.raises(DataError, match="fields"):
        main([str(tmp_path / "short.dat"), "gain_db", "0.5e-6"])
    (tmp_path / "text.dat").write_text("\n".join(lines[:10] + [lines[10].replace("e-", "x-", 1)] + lines[11:]) + "\n")
    with pytest.raises(DataError):
        main([str(tmp_path / "text.dat"), "gain_db", "0.5e-6"])
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(DataError):
        main([str(tmp_path / "empty.dat"), "gain_db", "0.5e-6"])
    with pytest.raises(SystemExit):
        main([path, "gain_db"])


def test_the_command_exits_non_zero_on_a_missing_file(tmp_path):
    done = subprocess.run([sys.executable, "-m", "wurx.gain", str(tmp_path / "none.dat"), "gain_db", "0.5e-6"],
                          capture_output=True, text=True, cwd=Path(__file__).resolve().parents[1])
    assert done.returncode != 0
    assert "no such file" in done.stderr and "gain_db" not in done.stdout
