import numpy as np
import pytest
from scipy.optimize import brentq

from wurx.loop import loop_gain, main, phase_margin
from wurx.spicedata import DataError


def injections(y11, y12, y22):
    """vx of run 1 and i2 of run 2 for a unilateral break with Y parameters."""
    # run 1: v(y) = v(x) + 1, i = y22 v(y), 0 = y11 v(x) + y12 v(y) + i
    vx = -(y12 + y22) / (y11 + y12 + y22)
    # run 2: v(x) = v(y) = v, 1 = (y11 + y12 + y22) v, i2 = y22 v
    i2 = y22 / (y11 + y12 + y22)
    return vx, i2


def two_pole(frequency, low_gain, pole1, pole2):
    s = 2j * np.pi * frequency
    transconductance = 1e-3 * low_gain / (1 + s / (2 * np.pi * pole2))
    y11 = 1e-3 * 0.5 + s * 1e-3 / (2 * np.pi * pole1)
    y22 = 0.5e-3 + 0 * s
    return injections(y11, transconductance, y22)


def test_loop_gain_of_known_network():
    frequency = np.logspace(3, 9, 601)
    vx, i2 = two_pole(frequency, 100.0, 1e5, 1e8)
    expected = 100.0 / ((1 + 1j * frequency / 1e5) * (1 + 1j * frequency / 1e8))
    assert np.allclose(loop_gain(vx, i2), expected, rtol=1e-9)


def test_swapped_current_sign_is_not_the_loop_gain():
    frequency = np.logspace(3, 9, 61)
    vx, i2 = two_pole(frequency, 100.0, 1e5, 1e8)
    expected = 100.0 / ((1 + 1j * frequency / 1e5) * (1 + 1j * frequency / 1e8))
    assert not np.allclose(loop_gain(vx, -i2), expected, rtol=0.1)


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(3, 10, 1401)
    gain = 1000.0 / ((1 + 1j * frequency / 1e5) * (1 + 1j * frequency / 1e8))
    crossover = brentq(lambda f: abs(1000.0 / ((1 + 1j * f / 1e5) * (1 + 1j * f / 1e8))) - 1, 1e6, 1e10)
    expected = 180 - np.degrees(np.arctan(crossover / 1e5) + np.arctan(crossover / 1e8))
    margin, found, low = phase_margin(frequency, gain)
    assert margin == pytest.approx(expected, abs=0.2)
    assert found == pytest.approx(crossover, rel=0.01)
    assert low == pytest.approx(60.0, abs=0.01)


def crossing_pair(first_phase, last_phase):
    """|T| falls through 0 dB, rises again and falls once more."""
    frequency = np.logspace(3, 9, 601)
    log_f = np.log10(frequency)
    magnitude_db = np.interp(log_f, [3, 5, 6, 7, 9], [40, -10, 10, 10, -40])
    phase = np.interp(log_f, [3, 4.3, 5.5, 5.6, 9], [0, first_phase, first_phase, last_phase, last_phase])
    return frequency, 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))


def test_worst_of_several_crossings_in_either_order():
    margin, crossover, _ = phase_margin(*crossing_pair(-150.0, -110.0))
    assert margin == pytest.approx(30.0, abs=0.01)
    assert crossover == pytest.approx(10**4.6, rel=0.01)
    margin, crossover, _ = phase_margin(*crossing_pair(-110.0, -150.0))
    assert margin == pytest.approx(30.0, abs=0.01)
    assert crossover == pytest.approx(10**7.4, rel=0.01)


def test_positive_feedback_is_refused():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(DataError):
        phase_margin(frequency, -100.0 / (1 + 1j * frequency / 1e5))


def test_no_crossing_is_refused():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(DataError):
        phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e5))


def write(path, frequency, vx, i2):
    lines = [
        f"{f:.8e} {a.real:.8e} {a.imag:.8e} {f:.8e} {b.real:.8e} {b.imag:.8e}" for f, a, b in zip(frequency, vx, i2)
    ]
    path.write_text("\n".join(lines) + "\n")


def test_command_prints_labelled_figures(tmp_path, capsys):
    frequency = np.logspace(3, 10, 1401)
    vx, i2 = two_pole(frequency, 1000.0, 1e5, 1e8)
    write(tmp_path / "loop.dat", frequency, vx, i2)
    main([f"{tmp_path / 'loop.dat'}:dm", str(tmp_path / "loop.dat")])
    out = capsys.readouterr().out
    assert "pm_dm_deg = " in out and "\npm_deg = " in out
    margin = float(out.split("pm_dm_deg = ")[1].split()[0])
    expected, _, _ = phase_margin(frequency, 1000.0 / ((1 + 1j * frequency / 1e5) * (1 + 1j * frequency / 1e8)))
    assert margin == pytest.approx(expected, abs=0.01)
    assert 50 < margin < 54


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(DataError):
        main([str(tmp_path / "none.dat")])
    (tmp_path / "bad.dat").write_text("1e3 0.1 0.2 1e3 nan 0\n2e3 0.1 0.2 2e3 0.3 0\n")
    with pytest.raises(DataError):
        main([str(tmp_path / "bad.dat")])
    (tmp_path / "short.dat").write_text("1e3 0.1 0.2 1e3\n")
    with pytest.raises(DataError):
        main([str(tmp_path / "short.dat")])


def test_command_keeps_the_worst_load_of_a_label_in_either_order(tmp_path, capsys):
    frequency = np.logspace(3, 10, 1401)
    write(tmp_path / "fast.dat", frequency, *two_pole(frequency, 1000.0, 1e5, 1e9))
    write(tmp_path / "slow.dat", frequency, *two_pole(frequency, 1000.0, 1e5, 1e8))
    expected, _, _ = phase_margin(frequency, 1000.0 / ((1 + 1j * frequency / 1e5) * (1 + 1j * frequency / 1e8)))
    for order in (["fast", "slow"], ["slow", "fast"]):
        main([f"{tmp_path / name}.dat:cm" for name in order])
        out = capsys.readouterr().out
        assert out.count("pm_cm_deg = ") == 1
        assert float(out.split("pm_cm_deg = ")[1].split()[0]) == pytest.approx(expected, abs=0.01)


def test_least_of_several_loops_in_either_order(tmp_path, capsys):
    frequency = np.logspace(3, 10, 1401)
    write(tmp_path / "wide.dat", frequency, *two_pole(frequency, 1000.0, 1e5, 1e9))
    write(tmp_path / "narrow.dat", frequency, *two_pole(frequency, 1000.0, 1e5, 1e8))
    wide, _, _ = phase_margin(frequency, 1000.0 / ((1 + 1j * frequency / 1e5) * (1 + 1j * frequency / 1e9)))
    narrow, _, _ = phase_margin(frequency, 1000.0 / ((1 + 1j * frequency / 1e5) * (1 + 1j * frequency / 1e8)))
    assert narrow < wide - 10
    for cg, cs in (("wide", "narrow"), ("narrow", "wide")):
        main(["--least", f"{tmp_path / cg}.dat:cg", f"{tmp_path / 'wide'}.dat:cg", f"{tmp_path / cs}.dat:cs"])
        printed = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines() if " = " in line}
        assert printed["pm_cg_deg"] == pytest.approx(narrow if cg == "narrow" else wide, abs=0.01)
        assert printed["pm_cs_deg"] == pytest.approx(narrow if cs == "narrow" else wide, abs=0.01)
        assert printed["pm_deg"] == pytest.approx(narrow, abs=0.01)
        assert printed["fc_mhz"] == printed["fc_cg_mhz" if cg == "narrow" else "fc_cs_mhz"]


def test_least_needs_every_file_labelled(tmp_path):
    frequency = np.logspace(3, 10, 1401)
    write(tmp_path / "loop.dat", frequency, *two_pole(frequency, 1000.0, 1e5, 1e8))
    with pytest.raises(DataError):
        main(["--least", f"{tmp_path / 'loop.dat'}:cg", str(tmp_path / "loop.dat")])
    with pytest.raises(SystemExit):
        main(["--least"])
