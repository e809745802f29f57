# ==============================================================================
# test_reading.py  tests of the reading against the datasheet line
# ==============================================================================

import csv
import shutil

import numpy as np
import pytest

from conftest import CASES, write_schedule, write_wrdata
from reading import INTERCEPT_DBV, LEVEL_NAMES, POINTS, SLOPE_V_DB
from sweeps import sweep_wave

CONDITIONS = {
    "nominal":     (1.80,  27),
    "supply_low":  (1.62,  27),
    "supply_high": (1.98,  27),
    "cold":        (1.80, -40),
    "hot":         (1.80,  85),
}
LEVELS = {0: np.array([-53.0, -29.0, -8.0]), 1: np.array([-73.0, -47.0, -24.0])}


def template():
    schedule = {}
    for line in (CASES / "reading_schedule.txt").read_text().splitlines():
        key, _, value = line.partition("=")
        schedule[key.strip()] = value.strip()
    return schedule


def line_vout(index, level):
    return SLOPE_V_DB[index] * (level - INTERCEPT_DBV[index])


def no_error(point, index):
    return np.zeros(len(LEVEL_NAMES))


def setup(folder, errors=no_error, vout=None):
    """One run folder with every point, each level reading errors(point, index) dB off the line."""
    for point in POINTS:
        supply, temperature = CONDITIONS[point]
        schedule = template()
        schedule.update(vdd_v=supply, temp_c=temperature, temper_c=temperature)
        write_schedule(folder / f"{point}_schedule.txt", schedule)
        for index in (0, 1):
            if vout is None:
                means = line_vout(index, LEVELS[index]) + SLOPE_V_DB[index] * errors(point, index)
            else:
                means = vout(point, index)
            write_wrdata(folder / f"{point}_range{index}.txt", sweep_wave(means))


# ------------------------------------------------------------------------------
# known readings
# ------------------------------------------------------------------------------

def test_readings_on_the_line(tmp_path, run):
    setup(tmp_path)
    code, figures, error = run("reading.py", tmp_path)
    assert code == 0, error
    assert figures["reading_error_db"] < 0.01
    assert figures["supply_move_db"] < 0.01
    assert figures["temperature_move_db"] < 0.01
    assert figures["bias_vng_hot_v"] == pytest.approx(0.770526, abs=1e-4)

    with open(tmp_path / "reading.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == len(POINTS) * 2 * len(LEVEL_NAMES)


KNOWN = {
    ("nominal", 0):     [0.3, -0.7, 0.2],
    ("nominal", 1):     [0.1, 0.4, -0.5],
    ("supply_low", 0):  [0.0, -0.6, 0.0],
    ("supply_high", 0): [0.0, 0.7, 0.0],
    ("cold", 1):        [0.0, 0.0, -0.1],
    ("hot", 1):         [0.0, 0.0, 0.15],
}


def known(point, index):
    return np.array(KNOWN.get((point, index), [0.0, 0.0, 0.0]))


def test_known_errors_and_moves(tmp_path, run):
    setup(tmp_path, known)
    code, figures, error = run("reading.py", tmp_path)
    assert code == 0, error
    assert figures["reading_error_db"] == pytest.approx(0.7, abs=0.01)
    assert figures["error_range0_middle_db"] == pytest.approx(-0.7, abs=0.01)
    assert figures["error_range1_top_db"] == pytest.approx(-0.5, abs=0.01)
    assert figures["supply_move_db"] == pytest.approx(1.3, abs=0.01)
    assert figures["supply_move_range0_middle_db"] == pytest.approx(1.3, abs=0.01)
    assert figures["temperature_move_db"] == pytest.approx(0.25, abs=0.01)
    assert figures["temperature_move_range1_top_db"] == pytest.approx(0.25, abs=0.01)


def test_supply_move_is_high_less_low(tmp_path, run):
    def falling(point, index):
        return np.array([0.0, -0.4, 0.0]) if point == "supply_high" else np.zeros(3)

    setup(tmp_path, falling)
    code, figures, _ = run("reading.py", tmp_path)
    assert code == 0
    assert figures["supply_move_range0_middle_db"] == pytest.approx(-0.4, abs=0.01)
    assert figures["supply_move_db"] == pytest.approx(0.4, abs=0.01)


# ------------------------------------------------------------------------------
# worst picks in both orders
# ------------------------------------------------------------------------------

def spread(first_larger):
    """Moves of 0.9 dB at the bottom of range 0 and 0.5 dB at the top of range 1, or the reverse."""
    big, small = (0.9, 0.5) if first_larger else (0.5, 0.9)

    def errors(point, index):
        if point in ("supply_high", "hot"):
            return np.array([big, 0.0, 0.0]) if index == 0 else np.array([0.0, 0.0, -small])
        if point == "nominal":
            return np.array([-big, 0.0, 0.0]) if index == 0 else np.array([0.0, 0.0, small])
        return np.zeros(3)
    return errors


@pytest.mark.parametrize("first_larger", [True, False])
def test_worst_pick_in_both_orders(tmp_path, run, first_larger):
    setup(tmp_path, spread(first_larger))
    code, figures, _ = run("reading.py", tmp_path)
    assert code == 0
    assert figures["reading_error_db"] == pytest.approx(0.9, abs=0.01)
    assert figures["supply_move_db"] == pytest.approx(0.9, abs=0.01)
    assert figures["temperature_move_db"] == pytest.approx(0.9, abs=0.01)


# ------------------------------------------------------------------------------
# wrong curves
# ------------------------------------------------------------------------------

def test_swapped_ranges(tmp_path, run):
    setup(tmp_path, vout=lambda point, index: line_vout(1 - index, LEVELS[1 - index]))
    code, figures, _ = run("reading.py", tmp_path)
    assert code == 0
    # The levels of the two ranges lie 20, 18 and 16 dB apart against a range
    # shift of 20.6 dB, so a swap shows most at the top.
    expected = (line_vout(1, LEVELS[1][2]) - line_vout(0, LEVELS[0][2])) / SLOPE_V_DB[0]
    assert figures["error_range0_top_db"] == pytest.approx(expected, abs=0.01)
    assert figures["reading_error_db"] > 3.0


def test_reversed_sign(tmp_path, run):
    setup(tmp_path, vout=lambda point, index: -line_vout(index, LEVELS[index]))
    code, figures, _ = run("reading.py", tmp_path)
    assert code == 0
    expected = -2 * (LEVELS[0][0] - INTERCEPT_DBV[0])
    assert figures["error_range0_bottom_db"] == pytest.approx(expected, abs=0.01)
    assert figures["reading_error_db"] > 50


def test_doubled_slope(tmp_path, run):
    setup(tmp_path, vout=lambda point, index: 2 * line_vout(index, LEVELS[index]))
    code, figures, _ = run("reading.py", tmp_path)
    assert code == 0
    assert figures["error_range1_middle_db"] == pytest.approx(LEVELS[1][1] - INTERCEPT_DBV[1], abs=0.01)


# ------------------------------------------------------------------------------
# bad inputs
# ------------------------------------------------------------------------------

def test_missing_wrdata_fails(tmp_path, run):
    setup(tmp_path)
    (tmp_path / "cold_range1.txt").unlink()
    code, figures, error = run("reading.py", tmp_path)
    assert code != 0 and "cold_range1.txt" in error
    assert not figures


def test_missing_point_fails(tmp_path, run):
    setup(tmp_path)
    (tmp_path / "supply_low_schedule.txt").unlink()
    code, figures, error = run("reading.py", tmp_path)
    assert code != 0 and "supply_low_schedule.txt" in error
    assert not figures


@pytest.mark.parametrize("case", ["garbled.txt", "empty.txt", "nan.txt"])
def test_garbled_wrdata_fails(tmp_path, run, case):
    setup(tmp_path)
    shutil.copy(CASES / case, tmp_path / "hot_range0.txt")
    code, figures, error = run("reading.py", tmp_path)
    assert code != 0 and "hot_range0.txt" in error
    assert not figures


def test_garbled_schedule_fails(tmp_path, run):
    setup(tmp_path)
    shutil.copy(CASES / "reading_garbled_schedule.txt", tmp_path / "supply_high_schedule.txt")
    code, figures, error = run("reading.py", tmp_path)
    assert code != 0 and "supply_high_schedule.txt" in error
    assert not figures


def test_unparsed_schedule_line_fails(tmp_path, run):
    setup(tmp_path)
    path = tmp_path / "cold_schedule.txt"
    path.write_text(path.read_text() + "Warning: vector floor is not available\n")
    code, figures, error = run("reading.py", tmp_path)
    assert code != 0 and "cold_schedule.txt" in error
    assert not figures


@pytest.mark.parametrize("point, change, words", [
    ("hot",        {"vdd_v": 1.8, "temp_c": 85, "temper_c": 27},  ("hot", "27")),
    ("supply_low", {"vdd_v": 1.8, "temp_c": 27, "temper_c": 27},  ("supply_low", "1.62")),
    ("nominal",    {"driven_range0_dbv": "-53,-29,-8"},           ("signal plus noise",)),
])
def test_inconsistent_point_fails(tmp_path, run, point, change, words):
    setup(tmp_path)
    schedule = template()
    schedule.update(change)
    write_schedule(tmp_path / f"{point}_schedule.txt", schedule)
    code, figures, error = run("reading.py", tmp_path)
    assert code != 0 and all(word in error for word in words)
    assert not figures
