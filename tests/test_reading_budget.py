# ==============================================================================
# test_reading_budget.py  tests of the reading budget split
# ==============================================================================

import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "scripts"))

import reading_budget as budget  # noqa: E402

SCRIPT = ROOT / "scripts" / "reading_budget.py"

SUPPLY_TT      = 0
TEMPERATURE_TT = 2
SF             = 3


def typical():
    figures = {}
    for line in (CASES / "reading_budget_typical.txt").read_text().splitlines():
        head, _, rest = line.partition(": ")
        figures[head.split()[0]] = {key: float(value) for key, value in
                                    (item.split("=") for item in rest.split(", "))}
    return figures


def write_logs(folder, change=None):
    """One log for each signoff sim call, every condition at the typical figures
    unless change(bench, condition, figures) alters them."""
    base = typical()
    for bench, corner, name in budget.runs():
        lines = []
        for condition in budget.conditions(corner, name):
            figures = dict(base[bench])
            if change:
                change(bench, condition, figures)
            at = "" if name is None else f" {name}={condition[2]}"
            lines.append(f"{bench} {corner}{at}: " + ", ".join(f"{key}={value:.8g}" for key, value in figures.items()))
        lines.append(f"Not a sign-off. Schematic of pawl_bias and 4 more; runs in {folder}")
        (folder / f"{budget.stem(bench, corner, name)}.log").write_text("\n".join(lines) + "\n")


def read(folder, *options):
    return subprocess.run([sys.executable, str(SCRIPT), "read", str(folder), *options],
                          capture_output=True, text=True, timeout=60)


def terms(text):
    """Rows of the first list-table by their stub, as numbers."""
    rows, row = {}, None
    for line in text.split("\n\n.. list-table::")[0].splitlines():
        if line.startswith("   * - "):
            row = [line[7:]]
            rows[row[0]] = row
        elif line.startswith("     - ") and row is not None:
            row.append(line[7:].strip("*"))
    rows.pop("Term")
    return {label: [float(cell) for cell in cells[1:]] for label, cells in rows.items()}


def stages():
    """LA stages ahead of the mid-range rectifier from the typical figures, worked by hand."""
    base = typical()
    out = base["out"]
    transfer = (out["vout_top_v"] - out["vout_zero_v"]) / ((out["isum_top_ua"] - out["isum_zero_ua"]) * 1e-6)
    steps_up = (budget.SLOPE * 55 - out["vout_zero_v"]) / (transfer * base["rect"]["step_ua"] * 1e-6)
    return 4.5 - steps_up


# ------------------------------------------------------------------------------
# known changes
# ------------------------------------------------------------------------------

def test_equal_figures_give_no_terms(tmp_path):
    write_logs(tmp_path)
    done = read(tmp_path)
    assert done.returncode == 0, done.stderr
    for label, cells in terms(done.stdout).items():
        assert cells == [0.0] * len(budget.CASES), label


def test_stage_gain_change_gives_the_la_term(tmp_path):
    def change(bench, condition, figures):
        if bench == "la" and condition == ("tt_27c_1v80", "vdd", 1.98):
            figures["stage_gain_db"] += 0.25

    write_logs(tmp_path, change)
    done = read(tmp_path)
    assert done.returncode == 0, done.stderr
    found = terms(done.stdout)

    assert 1.5 < stages() < 2.5
    assert found["LA cascade gain"][SUPPLY_TT] == pytest.approx(0.25 * stages(), abs=0.006)
    assert found["Sum, range 0"][SUPPLY_TT] == found["LA cascade gain"][SUPPLY_TT]
    assert found["Sum, range 1"][SUPPLY_TT] == found["LA cascade gain"][SUPPLY_TT]
    for label, cells in found.items():
        if label not in ("LA cascade gain", "Sum, range 0", "Sum, range 1"):
            assert cells[SUPPLY_TT] == 0.0, label
    assert found["LA cascade gain"][TEMPERATURE_TT] == 0.0


def test_pga_gain_change_moves_its_own_range(tmp_path):
    def change(bench, condition, figures):
        if bench == "pga" and condition[0] == "sf_27c_1v80":
            figures["gain_range1_db"] += 0.3

    write_logs(tmp_path, change)
    found = terms(read(tmp_path).stdout)
    assert found["PGA gain, range 1"][SF] == pytest.approx(0.3)
    assert found["Sum, range 1"][SF] == pytest.approx(0.3)
    assert found["PGA gain, range 0"][SF] == 0.0
    assert found["Sum, range 0"][SF] == 0.0


def test_knee_and_step_changes(tmp_path):
    def change(bench, condition, figures):
        if bench == "rect" and condition == ("tt_27c_1v80", "temp", 85.0):
            figures["knee_mv"] *= 10 ** (0.5 / 20)
            figures["step_ua"] *= 1.01

    write_logs(tmp_path, change)
    found = terms(read(tmp_path).stdout)
    assert found["Rectifier knee"][TEMPERATURE_TT] == pytest.approx(-0.5)
    assert found["Rectifier step"][TEMPERATURE_TT] == pytest.approx(0.55)

    found = terms(read(tmp_path, "--height", "65").stdout)
    assert found["Rectifier step"][TEMPERATURE_TT] == pytest.approx(0.65)


def test_mirror_ratio_is_not_counted_twice(tmp_path):
    def change(bench, condition, figures):
        if bench == "out" and condition == ("tt_27c_1v80", "vdd", 1.98):
            figures["vout_zero_v"] *= 1.02
            figures["vout_top_v"] *= 1.02

    write_logs(tmp_path, change)
    found = terms(read(tmp_path).stdout)
    assert found["Output mirror and ROUT"][SUPPLY_TT] == pytest.approx(1.10)
    assert found["Zero-signal VOUT"][SUPPLY_TT] == 0.0


def test_zero_signal_offset_over_the_slope(tmp_path):
    def change(bench, condition, figures):
        if bench == "out" and condition == ("tt_27c_1v80", "vdd", 1.98):
            figures["vout_zero_v"] += 0.003
            figures["vout_top_v"] += 0.003

    write_logs(tmp_path, change)
    found = terms(read(tmp_path).stdout)
    assert found["Output mirror and ROUT"][SUPPLY_TT] == 0.0
    assert found["Zero-signal VOUT"][SUPPLY_TT] == pytest.approx(0.003 / budget.SLOPE, abs=0.006)


# ------------------------------------------------------------------------------
# bad results
# ------------------------------------------------------------------------------

def test_missing_log_fails(tmp_path):
    write_logs(tmp_path)
    (tmp_path / "la.tt_27c_1v80.vdd.log").unlink()
    done = read(tmp_path)
    assert done.returncode != 0
    assert "la.tt_27c_1v80.vdd.log: no such file" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("case, log, words", [
    ("reading_budget_garbled.log", "rect.sf_27c_1v80.log", "'step_ua=6.95O7' is not a name=number figure"),
    ("reading_budget_failed.log", "la.tt_27c_1v80.vdd.log",
     "la at tt_27c_1v80 vdd=1.62 failed: ngspice: error: the bias cell is off"),
])
def test_bad_log_fails(tmp_path, case, log, words):
    write_logs(tmp_path)
    shutil.copy(CASES / case, tmp_path / log)
    done = read(tmp_path)
    assert done.returncode != 0
    assert words in done.stderr


def test_missing_figure_fails(tmp_path):
    def change(bench, condition, figures):
        if bench == "rect" and condition[0] == "fs_27c_1v80":
            del figures["knee_mv"]

    write_logs(tmp_path, change)
    done = read(tmp_path)
    assert done.returncode != 0
    assert "rect at fs_27c_1v80 printed no knee_mv" in done.stderr


def test_missing_folder_fails(tmp_path):
    done = read(tmp_path / "absent")
    assert done.returncode != 0
    assert "no such folder" in done.stderr
