import math

import pytest

from wurx.spicedata import DataError
from wurx.trim import best_code, choose_code, edge_distance, imbalance_db, phase_error_deg, read_table

# CS gain in dB against code, steps growing toward the top as the legs drop out
TABLE = [-2.6 + 0.3 * code + 0.01 * code * code for code in range(16)]


def half_paths(cg_db, cs_offset_db, table=TABLE):
    """Half-path gains of an LNA whose CS path sits cs_offset_db off the table."""
    readings = []

    def read(code):
        readings.append(code)
        return cg_db, table[code] + cs_offset_db

    return read, readings


def test_balanced_lna_keeps_the_default_code():
    read, readings = half_paths(TABLE[8], 0.0)
    assert choose_code(read, TABLE) == 8
    assert readings == [8, 8]


def test_weak_cs_path_moves_up_and_strong_moves_down():
    read, _ = half_paths(TABLE[11], 0.0)
    assert choose_code(read, TABLE) == 11
    read, _ = half_paths(TABLE[4], 0.0)
    assert choose_code(read, TABLE) == 4


def test_reread_steps_once_when_the_table_is_off():
    # the real CS steps are smaller than the table's, so the first choice falls short
    real = [TABLE[8] + 0.6 * (value - TABLE[8]) for value in TABLE]
    read, readings = half_paths(TABLE[12], 0.0, real)
    code = choose_code(read, TABLE)
    assert readings == [8, 12]
    assert code == 13


def test_code_saturates_at_the_ends():
    read, _ = half_paths(TABLE[15] + 3.0, 0.0)
    assert choose_code(read, TABLE) == 15
    read, _ = half_paths(TABLE[0] - 3.0, 0.0)
    assert choose_code(read, TABLE) == 0


def test_bad_tables_fail(tmp_path):
    read, _ = half_paths(0.0, 0.0)
    with pytest.raises(DataError):
        choose_code(read, TABLE[:15])
    with pytest.raises(DataError):
        choose_code(read, TABLE[:7] + [TABLE[9], TABLE[8]] + TABLE[9:])
    with pytest.raises(DataError):
        read_table(tmp_path / "none.csv")
    (tmp_path / "bad.csv").write_text("code,cs_gain_db\n0,1.0\n1,x\n")
    with pytest.raises(DataError):
        read_table(tmp_path / "bad.csv")


def test_table_file_round_trip(tmp_path):
    lines = ["# generated", "code,cs_gain_db"] + [f"{code},{value}" for code, value in enumerate(TABLE)]
    (tmp_path / "table.csv").write_text("\n".join(lines) + "\n")
    assert read_table(tmp_path / "table.csv") == pytest.approx(TABLE)


def test_imbalance_and_phase_of_complex_gains():
    cg = 5.0 * complex(math.cos(0.1), math.sin(0.1))
    cs = 5.0 * 10 ** (0.5 / 20) * complex(math.cos(0.1 + math.pi - math.radians(4)), math.sin(0.1 + math.pi - math.radians(4)))
    assert imbalance_db(cg, cs) == pytest.approx(0.5)
    assert imbalance_db(cs, cg) == pytest.approx(0.5)
    assert phase_error_deg(cg, cs) == pytest.approx(4.0)
    assert phase_error_deg(cs, cg) == pytest.approx(4.0)
    assert phase_error_deg(cg, -cg) == pytest.approx(0.0, abs=1e-9)
    assert phase_error_deg(cg, cg) == pytest.approx(180.0)
    with pytest.raises(DataError):
        imbalance_db(0, cg)


def test_best_code_in_either_order():
    imbalances = [abs(code - 6.2) for code in range(16)]
    assert best_code(imbalances) == 6
    assert best_code(imbalances[::-1]) == 9
    assert edge_distance(best_code(imbalances)) == 6
    assert edge_distance(15) == 0
    with pytest.raises(DataError):
        best_code(imbalances[:10])
    with pytest.raises(DataError):
        edge_distance(16)
