import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from wurx.spicedata import DataError
from wurx.wakeup import main

EDGE = 0.1e-6
VCM = 0.5


def write(path, time, columns):
    rows = [" ".join(f"{time[index]:.12e} {column[index]:.12e}" for column in columns) for index in range(time.size)]
    path.write_text("\n".join(rows) + "\n")
    return str(path)


def records(tmp_path, taus, cm_tau=50e-9, frozen=False, stop=3e-6):
    """Reference and wake-up files of bb_p, bb_n, vcm and one current for each time constant."""
    reference_time = np.linspace(0, 1.5e-6, 3001)
    time = np.linspace(0, stop, 6001)
    after = np.clip(time - EDGE, 0, None)
    currents = [1e-3 * (1 - np.exp(-after / tau)) * (time > EDGE) for tau in taus]
    if frozen:
        currents[0] = np.full(time.size, 1e-3)
    cm = VCM + 0.5 * np.exp(-after / cm_tau)
    wake = [cm + 0.01, cm - 0.01, np.full(time.size, VCM)] + currents
    steady = [np.full(reference_time.size, value) for value in [VCM + 0.01, VCM - 0.01, VCM] + [1e-3] * len(taus)]
    names = ["bb_p", "bb_n", "vcm"] + [f"branch{index}" for index in range(len(taus))]
    return [write(tmp_path / "reference.dat", reference_time, steady), write(tmp_path / "wake.dat", time, wake), str(EDGE)] + names


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_latest_current_sets_the_wake_time(tmp_path, capsys):
    main(records(tmp_path, [100e-9, 150e-9]))
    printed = figures(capsys.readouterr().out)
    assert printed["t_wake_us"] == pytest.approx(150e-3 * math.log(50), abs=0.01)
    assert printed["cm_offset_mv"] == pytest.approx(0.0, abs=1e-3)


def test_either_order_gives_the_same_worst(tmp_path, capsys):
    main(records(tmp_path, [150e-9, 100e-9]))
    assert figures(capsys.readouterr().out)["t_wake_us"] == pytest.approx(150e-3 * math.log(50), abs=0.01)


def test_slow_common_mode_sets_the_wake_time(tmp_path, capsys):
    main(records(tmp_path, [50e-9], cm_tau=200e-9))
    assert figures(capsys.readouterr().out)["t_wake_us"] == pytest.approx(200e-3 * math.log(50), abs=0.01)


def test_a_current_that_never_moves_fails(tmp_path):
    with pytest.raises(DataError, match="branch0"):
        main(records(tmp_path, [100e-9, 150e-9], frozen=True))


def test_missing_or_short_records_fail(tmp_path):
    arguments = records(tmp_path, [100e-9])
    with pytest.raises(DataError):
        main([str(tmp_path / "none.dat")] + arguments[1:])
    with pytest.raises(DataError):
        main(arguments[:-1])


def test_a_current_that_never_settles_fails(tmp_path, capsys):
    with pytest.raises(DataError, match="branch1: not settled"):
        main(records(tmp_path, [100e-9, 2e-6]))
    assert "t_wake_us" not in capsys.readouterr().out


def test_a_record_that_ends_before_the_check_fails(tmp_path):
    with pytest.raises(DataError, match="before"):
        main(records(tmp_path, [100e-9], stop=2e-6))


def test_the_command_exits_non_zero_on_an_unsettled_run(tmp_path):
    done = subprocess.run([sys.executable, "-m", "wurx.wakeup"] + records(tmp_path, [2e-6]),
                          capture_output=True, text=True, cwd=Path(__file__).resolve().parents[1])
    assert done.returncode != 0
    assert "branch0: not settled" in done.stderr
    assert "t_wake_us" not in done.stdout
