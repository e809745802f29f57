# ==============================================================================
# reading.py  reading against the datasheet line, supply and temperature moves
# ==============================================================================

import csv

import numpy as np

from signals import InputError, cycle_mean, main_guard, read_schedule, read_wrdata, run_folder

# ------------------------------------------------------------------------------
# datasheet line
# ------------------------------------------------------------------------------

# The nominal line of each range, the slope and intercept of the conformance
# bench at tt_27c_1v80, as the datasheet gives them in section 4.6. A radio
# reads every corner through this one line.
SLOPE_V_DB    = {0: 10.061e-3, 1: 9.980e-3}
INTERCEPT_DBV = {0: -93.862,   1: -114.265}

# ------------------------------------------------------------------------------
# points and levels
# ------------------------------------------------------------------------------

POINTS       = ("nominal", "supply_low", "supply_high", "cold", "hot")
LEVEL_NAMES  = ("bottom", "middle", "top")
SUPPLY_LOW   = 1.62
SUPPLY_HIGH  = 1.98
COLD         = -40.0
HOT          = 85.0

NUMBERS = ("vdd_v", "temp_c", "temper_c", "frequency_hz", "start_s", "dwell_s", "settle_s",
           "noise_range0_v", "noise_range1_v", "bias_vng_v", "supply_ma")
LISTS   = ("levels_range0_dbv", "levels_range1_dbv", "driven_range0_dbv", "driven_range1_dbv")

# The deck prints its driven levels to about six digits.
DRIVEN_TOLERANCE_DB = 0.01
SUPPLY_TOLERANCE_V  = 1e-3
TEMP_TOLERANCE_C    = 0.01


def line_vout(index, level_dbv):
    return SLOPE_V_DB[index] * (np.asarray(level_dbv) - INTERCEPT_DBV[index])


def reading_error_db(index, level_dbv, vout):
    """Reading through the datasheet line less the true signal level."""
    return (np.asarray(vout) - line_vout(index, level_dbv)) / SLOPE_V_DB[index]


# ------------------------------------------------------------------------------
# one point
# ------------------------------------------------------------------------------

def check_schedule(point, schedule):
    for index in (0, 1):
        levels = schedule[f"levels_range{index}_dbv"]
        driven = schedule[f"driven_range{index}_dbv"]
        noise = schedule[f"noise_range{index}_v"]
        if len(levels) != len(LEVEL_NAMES) or len(driven) != len(LEVEL_NAMES):
            raise InputError(f"{point}: range {index} needs {len(LEVEL_NAMES)} levels and driven levels")
        if noise < 0:
            raise InputError(f"{point}: negative noise figure {noise} on range {index}")
        expected = 10 * np.log10(10 ** (np.array(levels) / 10) + noise ** 2)
        if np.max(np.abs(expected - np.array(driven))) > DRIVEN_TOLERANCE_DB:
            raise InputError(f"{point}: range {index} driven levels {driven} are not signal plus noise power")
    if abs(schedule["temper_c"] - schedule["temp_c"]) > TEMP_TOLERANCE_C:
        raise InputError(f"{point}: the circuit ran at {schedule['temper_c']} C, not at {schedule['temp_c']} C")
    if schedule["settle_s"] >= schedule["dwell_s"]:
        raise InputError(f"{point}: settling time is not shorter than the dwell")


def check_lines(path):
    """Every line of a schedule is a known key and a value, so a stray ngspice message fails."""
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        key, equals, _ = line.partition("=")
        if line.strip() and (not equals or key.strip() not in NUMBERS + LISTS):
            raise InputError(f"{path}: line {number} is not a known key = value: {line.strip()!r}")


def read_point(folder, point):
    path = folder / f"{point}_schedule.txt"
    check_lines(path)
    schedule = read_schedule(path, numbers=NUMBERS, lists=LISTS)
    check_schedule(point, schedule)
    means = {}
    for index in (0, 1):
        [(time, vout)] = read_wrdata(folder / f"{point}_range{index}.txt")
        values = []
        for k in range(len(LEVEL_NAMES)):
            begin = schedule["start_s"] + k * schedule["dwell_s"]
            values.append(cycle_mean(time, vout, schedule["frequency_hz"],
                                     begin + schedule["settle_s"], begin + schedule["dwell_s"]))
        means[index] = np.array(values)
    return schedule, means


def check_points(schedules):
    nominal = schedules["nominal"]
    expected = {
        "supply_low":  (SUPPLY_LOW,        nominal["temp_c"]),
        "supply_high": (SUPPLY_HIGH,       nominal["temp_c"]),
        "cold":        (nominal["vdd_v"],  COLD),
        "hot":         (nominal["vdd_v"],  HOT),
    }
    for point, (supply, temperature) in expected.items():
        found = schedules[point]
        if abs(found["vdd_v"] - supply) > SUPPLY_TOLERANCE_V or abs(found["temp_c"] - temperature) > TEMP_TOLERANCE_C:
            raise InputError(f"{point}: ran at {found['vdd_v']} V and {found['temp_c']} C, "
                             f"expected {supply} V and {temperature} C")
        for key in ("levels_range0_dbv", "levels_range1_dbv"):
            if found[key] != nominal[key]:
                raise InputError(f"{point}: {key} differs from the nominal point's")


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

def largest(table):
    return max(float(np.max(np.abs(table[index]))) for index in (0, 1))


def write_table(folder, schedules, means, errors):
    with open(folder / "reading.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("point", "vdd_v", "temp_c", "range", "level", "level_dbv", "driven_dbv",
                         "vout_v", "error_db"))
        for point in POINTS:
            schedule = schedules[point]
            for index in (0, 1):
                for k, name in enumerate(LEVEL_NAMES):
                    writer.writerow((point, schedule["vdd_v"], schedule["temp_c"], index, name,
                                     f"{schedule[f'levels_range{index}_dbv'][k]:.3f}",
                                     f"{schedule[f'driven_range{index}_dbv'][k]:.3f}",
                                     f"{means[point][index][k]:.6f}",
                                     f"{errors[point][index][k]:.4f}"))


def main():
    folder = run_folder()
    schedules, means, errors = {}, {}, {}
    for point in POINTS:
        schedules[point], means[point] = read_point(folder, point)
        errors[point] = {index: reading_error_db(index, schedules[point][f"levels_range{index}_dbv"],
                                                 means[point][index])
                         for index in (0, 1)}
    check_points(schedules)
    write_table(folder, schedules, means, errors)

    supply_moves = {index: errors["supply_high"][index] - errors["supply_low"][index] for index in (0, 1)}
    temperature_moves = {index: errors["hot"][index] - errors["cold"][index] for index in (0, 1)}

    # The noise is an estimate from .noise, counted as power in every level.
    print(f"reading_error_db = {largest(errors['nominal']):.4f}")
    print(f"supply_move_db = {largest(supply_moves):.4f}")
    print(f"temperature_move_db = {largest(temperature_moves):.4f}")
    for index in (0, 1):
        for k, name in enumerate(LEVEL_NAMES):
            print(f"error_range{index}_{name}_db = {errors['nominal'][index][k]:.4f}")
            print(f"supply_move_range{index}_{name}_db = {supply_moves[index][k]:.4f}")
            print(f"temperature_move_range{index}_{name}_db = {temperature_moves[index][k]:.4f}")

    # bias figures of each point, which show that supply and temperature took effect
    for point in POINTS:
        print(f"bias_vng_{point}_v = {schedules[point]['bias_vng_v']:.5f}")
        print(f"supply_{point}_ma = {schedules[point]['supply_ma']:.4f}")


if __name__ == "__main__":
    main_guard(main)
