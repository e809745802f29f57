# ==============================================================================
# test_model_fits.py  tests of the model bench fits and record scripts
# ==============================================================================

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "model"))

import model_bench  # noqa: E402


# ------------------------------------------------------------------------------
# block fits on synthetic figures
# ------------------------------------------------------------------------------

def rect_figures(saturation, offset, scale, gradient, ratio=0.94):
    amplitudes = ratio * np.array(model_bench.RECT_LEVELS_MV) * 1e-3
    currents = model_bench.rect_mean(amplitudes, saturation, offset, scale, gradient)
    figures = {f"curve_{level}mv_ua": current * 1e6 for level, current in zip(model_bench.RECT_LEVELS_MV, currents)}
    peak = 1.19
    figures["square_ua"] = model_bench.rect_mean(np.array([peak]), saturation, offset, scale, gradient,
                                                 square=True)[0] * 1e6
    figures["square_peak_mv"] = peak * 1e3
    figures["input_ratio"] = ratio
    return figures


@pytest.mark.parametrize("gradient", [0.0, 0.025])
def test_rectifier_fit_recovers_its_terms(gradient):
    saturation, offset, scale, found_gradient, worst = model_bench.fit_rectifier(
        rect_figures(9.8e-6, 0.11, 0.05, gradient))
    assert saturation == pytest.approx(9.8e-6, rel=1e-3)
    assert offset == pytest.approx(0.11, abs=1e-3)
    assert scale == pytest.approx(0.05, rel=1e-2)
    assert found_gradient == pytest.approx(gradient, abs=1e-3)
    assert worst < 1e-3


def test_band_fit_recovers_its_edges():
    figures = {}
    for index, (high_pass, low_pass) in enumerate(((4.6e5, 2.7e7), (6e5, 4e7))):
        for frequency, name in ((2e6, "2mhz"), (10e6, "10mhz"), (20e6, "20mhz")):
            figures[f"gain_range{index}_{name}_db"] = 45 + model_bench.band_gain_db(frequency, high_pass, low_pass)
    for index, (high_pass, low_pass) in enumerate(((4.6e5, 2.7e7), (6e5, 4e7))):
        found_high, found_low, worst = model_bench.fit_band(figures, index)
        assert found_high == pytest.approx(high_pass, rel=1e-3)
        assert found_low == pytest.approx(low_pass, rel=1e-3)
        assert worst < 1e-6


def pga_figures(gain, expansion, power, mix, top, rect_terms):
    def r0(peak):
        wave, _ = model_bench.pga_wave(peak, gain, expansion, power, mix, 1.0, top)
        saturation, offset, scale, gradient = rect_terms
        return np.mean(saturation * (1 + gradient * np.abs(wave))
                       * (model_bench.logistic((wave - offset) / scale)
                          + model_bench.logistic((-wave - offset) / scale))) * 1e6

    def change(level):
        peak = np.sqrt(2) * 10 ** (level / 20)
        wave, _ = model_bench.pga_wave(peak, gain, expansion, power, mix, 1.0, top)
        return 20 * np.log10(2 * abs(np.mean(wave * np.exp(-1j * model_bench.PHASE))) / (gain * peak))

    figures = {"limit_range0_mv": top * 1e3}
    for name, level in zip(model_bench.CHANGE_NAMES, model_bench.CHANGE_LEVELS):
        figures[f"change_{name}dbv_db"] = change(level)
    for name, level in (("30", -30), ("0", 0), ("3", 3), ("6", 6)):
        figures[f"r0_{name}dbv_ua"] = r0(np.sqrt(2) * 10 ** (level / 20))
    return figures


@pytest.mark.parametrize("mix", [0.3, 0.6])
def test_pga_fit_recovers_its_law(mix):
    rect_terms = (9.8e-6, 0.11, 0.05, 0.025)
    figures = pga_figures(0.172, 2.1, 4.5, mix, 0.68, rect_terms)
    found = model_bench.fit_pga(figures, 0.172, rect_terms)
    assert found["error"] < 1e-3
    assert found["mix"] == pytest.approx(mix, abs=0.05)
    assert found["expansion"] == pytest.approx(2.1, rel=0.05)
    assert found["sign"] == 1.0


def test_missing_block_figure_is_an_error():
    figures = rect_figures(9.8e-6, 0.11, 0.05, 0.0)
    del figures["square_ua"]
    with pytest.raises(model_bench.InputError, match="square_ua"):
        model_bench.fit_rectifier(figures)


# ------------------------------------------------------------------------------
# record and plot scripts on bad inputs
# ------------------------------------------------------------------------------

def run_script(*arguments, environment=None):
    return subprocess.run([sys.executable, *map(str, arguments)], cwd=ROOT, capture_output=True, text=True,
                          timeout=120, env=environment)


@pytest.mark.parametrize("mode", ["check", "card", "records"])
def test_bench_without_corner_header_fails(tmp_path, mode):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = run_script(ROOT / "model" / "model_bench.py", mode, environment=environment)
    assert done.returncode == 2
    assert "SIGNOFF_HEADER" in done.stderr
    assert not any(tmp_path.iterdir())


def test_bench_unknown_mode_fails():
    done = run_script(ROOT / "model" / "model_bench.py", "sweep")
    assert done.returncode != 0
    assert "unknown mode" in done.stderr


def test_records_table_without_runs_fails(tmp_path):
    done = run_script(ROOT / "scripts" / "model_records_table.py", tmp_path, "tt_27c_1v80")
    assert done.returncode != 0
    assert "error" in done.stderr


def test_datasheet_figures_without_run_fails(tmp_path):
    done = run_script(ROOT / "scripts" / "datasheet_figures.py", tmp_path / "absent", "--out", tmp_path)
    assert done.returncode != 0
    assert "error" in done.stderr


def test_datasheet_figures_with_garbled_table_fails(tmp_path):
    folder = tmp_path / "model" / "tt_27c_1v80"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "garbled.txt", folder / "model_conformance.csv")
    done = run_script(ROOT / "scripts" / "datasheet_figures.py", tmp_path, "--out", tmp_path / "figures")
    assert done.returncode != 0
    assert "model_conformance.csv" in done.stderr
