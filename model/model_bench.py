# ==============================================================================
# model_bench.py  detector model against the transistors at one corner
# ==============================================================================

import csv
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
from scipy.optimize import least_squares

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

import conformance  # noqa: E402
from signals import InputError, main_guard, moving_mean, read_schedule, read_wrdata, run_folder, sweep_means  # noqa: E402

OSDI        = ROOT / "build" / "model" / "pawl_detector.osdi"
MODEL_DECK  = ROOT / "model" / "conformance_model.sp"
SWEEP_DECK  = ROOT / "benches" / "conformance.sp"
BLOCK_DECKS = {
    "pga":   ROOT / "benches" / "pga.sp",
    "la":    ROOT / "benches" / "la.sp",
    "rect":  ROOT / "benches" / "rect.sp",
    "out":   ROOT / "benches" / "out.sp",
    "noise": ROOT / "benches" / "noise.sp",
}

PLAN_KEYS   = ("freq", "dwell", "settle", "step", "levels", "start", "first0", "first1")
RUN_LIMIT_S = 1800
NUMBER      = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIXES    = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

RECT_LEVELS_MV   = (0, 25, 50, 100, 150, 200, 300, 800)
CHANGE_LEVELS    = (-12, -9, -6, -3, 0, 3)
CHANGE_NAMES     = ("m12", "m9", "m6", "m3", "0", "3")
R0_WEIGHT        = 2.0
SQUARE_SHARPNESS = 4
PGA_SHAPE        = 6
LA_POINTS        = 8
OUT_POINTS_UA    = (10, 20, 30, 40, 50)
BAND_HZ          = 10e6
STAGE_POLES      = 4
PHASE            = np.linspace(0, 2 * np.pi, 512, endpoint=False)
SINE             = np.sin(PHASE)

RECORD_STEP_DB     = 0.5
RECORD_FREQUENCIES = (1e6, 2e6, 5e6, 10e6, 20e6, 30e6)
RECORD_CYCLES      = 4


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def spiceinit(osdi=False):
    lines = [
        "set num_threads=1",
        "set ng_nomodcheck",
        "set norefvalue",
        "set numdgt=10",
        "set ngbehavior=hsa",
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )",
    ]
    if osdi:
        lines.append(f"osdi {OSDI}")
    return "\n".join(lines) + "\n"


def compose(deck, folder, kit):
    """The deck with the corner's header and cells after its title line, as signoff builds its own runs."""
    if not deck.is_file():
        raise InputError(f"{deck}: no such deck")
    title, _, body = deck.read_text().partition("\n")
    includes = []
    if kit:
        includes = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    (folder / "run.sp").write_text("\n".join([title, *includes, body]))


def simulate(name, deck, kit=True, osdi=False, files=None):
    """One ngspice run in its own folder; the printed scalars, or an error naming the log."""
    folder = run_folder() / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(osdi))
    for file_name, text in (files or {}).items():
        (folder / file_name).write_text(text)
    compose(deck, folder, kit)

    log = folder / "run.log"
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=RUN_LIMIT_S)
        except subprocess.TimeoutExpired:
            raise InputError(f"{name}: ngspice ran past {RUN_LIMIT_S} s; see {log}") from None
    text = log.read_text(errors="replace")
    failed = re.search(r"^(?:Error|ERROR)\b.*$|^.*(?:simulation\(s\) aborted|Timestep too small).*$", text, re.M)
    if result.returncode != 0 or failed:
        line = failed.group(0).strip() if failed else f"exit {result.returncode}"
        raise InputError(f"{name}: ngspice failed ({line}); see {log}")
    return {key: float(value) for key, value in re.findall(rf"^(\w+)\s+=\s+({NUMBER})\s*$", text, re.M)}


def figure(figures, name, key):
    if key not in figures:
        raise InputError(f"{name}: the run printed no {key}")
    value = figures[key]
    if not np.isfinite(value):
        raise InputError(f"{name}: {key} is not finite")
    return value


# ------------------------------------------------------------------------------
# sweep plan
# ------------------------------------------------------------------------------

def sweep_plan():
    """The .param plan of the transistor conformance deck, so that both sweeps share it."""
    found = dict(re.findall(rf"^\.param\s+(\w+)\s*=\s*({NUMBER}(?:meg|[fpnumkg])?)\s*$",
                            SWEEP_DECK.read_text(), re.M | re.I))
    missing = [key for key in PLAN_KEYS if key not in found]
    if missing:
        raise InputError(f"{SWEEP_DECK}: no .param {', '.join(missing)}")
    return {key: found[key] for key in PLAN_KEYS}


def spice_number(text):
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?", text.strip(), re.I)
    if not match:
        raise InputError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


# ------------------------------------------------------------------------------
# block fits
# ------------------------------------------------------------------------------

def logistic(x):
    return 0.5 * (1 + np.tanh(0.5 * x))


def rect_current(v, saturation, offset, scale, gradient):
    """The two half-pair terms of the model's rectifier, as in the Verilog-A source."""
    return saturation * (1 + gradient * np.abs(v)) * (logistic((v - offset) / scale) + logistic((-v - offset) / scale))


def rect_mean(amplitudes, saturation, offset, scale, gradient, square=False):
    """Whole-cycle mean of the rectifier terms, for sine or flattened inputs."""
    wave = np.tanh(SQUARE_SHARPNESS * SINE) / np.tanh(SQUARE_SHARPNESS) if square else SINE
    return rect_current(np.outer(amplitudes, wave), saturation, offset, scale, gradient).mean(axis=1)


def fit_rectifier(figures):
    ratio = figure(figures, "rect", "input_ratio")
    amplitudes = ratio * np.array(RECT_LEVELS_MV) * 1e-3
    currents = np.array([figure(figures, "rect", f"curve_{level}mv_ua") for level in RECT_LEVELS_MV]) * 1e-6
    square_peak = np.array([figure(figures, "rect", "square_peak_mv") * 1e-3])
    square_current = figure(figures, "rect", "square_ua") * 1e-6

    def residual(p):
        sine = rect_mean(amplitudes, p[0] * 1e-6, p[1], p[2], p[3])
        square = rect_mean(square_peak, p[0] * 1e-6, p[1], p[2], p[3], square=True)
        return np.append(sine - currents, square - square_current) * 1e6

    found = least_squares(residual, x0=[10.0, 0.15, 0.05, 0.0], bounds=([0.1, -0.5, 0.005, 0.0], [100, 1.0, 0.5, 1.0]))
    if not found.success:
        raise InputError(f"rect: the fit did not converge ({found.message})")
    worst = float(np.max(np.abs(found.fun)))
    return found.x[0] * 1e-6, found.x[1], found.x[2], found.x[3], worst


def limit(v, gain, top, shape):
    x = gain * v
    return x / (1 + np.abs(x / top) ** shape) ** (1 / shape)


def pga_wave(amplitude, gain, expansion, power, mix, sign, top):
    """LA1 input over one cycle for a sine of the given peak, as the model forms it."""
    wave = amplitude * SINE
    norm = 2 * np.mean(np.abs(SINE) ** power * SINE ** 2)
    swell = (1 - mix) * (amplitude / expansion) ** power + mix * (np.abs(wave) / expansion) ** power / norm
    return limit(gain * wave * (1 + sign * swell), 1, top, PGA_SHAPE), norm


def fit_pga(figures, gain, rect_terms):
    """Range 0 expansion law and shape from the gain change and the R0 current of the PGA bench.

    The gain changes from -12 to +3 dBV fix the law's fundamental, and the R0
    currents fix how much of it follows the instantaneous input and how much
    the amplitude. Only R0 still follows the level at the top of range 0, so
    its current errors count at the 2 dB of reading that 1 uA makes there.
    """
    top = figure(figures, "pga", "limit_range0_mv") * 1e-3
    changes = np.array([figure(figures, "pga", f"change_{name}dbv_db") for name in CHANGE_NAMES])
    currents = np.array([figure(figures, "pga", f"r0_{level}dbv_ua") for level in ("0", "3", "6")])
    currents -= figure(figures, "pga", "r0_30dbv_ua")
    sign = 1.0 if changes[-1] >= 0 else -1.0
    peaks = {level: np.sqrt(2) * 10 ** (level / 20) for level in (-30, *CHANGE_LEVELS, 6)}

    def fundamental(wave):
        return 2 * abs(np.mean(wave * np.exp(-1j * PHASE)))

    def r0_current(wave):
        return np.mean(rect_current(wave, *rect_terms)) * 1e6

    def residual(p):
        expansion, power, mix = p
        waves = {level: pga_wave(peak, gain, expansion, power, mix, sign, top)[0] for level, peak in peaks.items()}
        change = [20 * np.log10(fundamental(waves[level]) / (gain * peaks[level])) for level in CHANGE_LEVELS]
        current = [r0_current(waves[level]) - r0_current(waves[-30]) for level in (0, 3, 6)]
        return np.append(np.array(change) - changes, R0_WEIGHT * (np.array(current) - currents))

    found = least_squares(residual, x0=[2.0, 4.0, 0.5], bounds=([0.5, 2.0, 0.0], [10.0, 20.0, 1.0]))
    if not found.success:
        raise InputError(f"pga: the fit did not converge ({found.message})")
    expansion, power, mix = found.x
    _, norm = pga_wave(1.0, gain, expansion, power, mix, sign, top)
    return {"expansion": expansion, "power": power, "mix": mix, "norm": norm, "sign": sign, "limit": top,
            "error": float(np.max(np.abs(found.fun)))}


def fit_limiter(figures, gain):
    inputs = np.array([figure(figures, "la", f"curve_in_{k}_mv") for k in range(LA_POINTS)]) * 1e-3
    outputs = np.array([figure(figures, "la", f"curve_out_{k}_mv") for k in range(LA_POINTS)]) * 1e-3

    def residual(p):
        return (limit(inputs, gain, p[0], p[1]) - outputs) / outputs

    found = least_squares(residual, x0=[1.0, 2.5], bounds=([0.1, 1.0], [5.0, 20.0]))
    if not found.success:
        raise InputError(f"la: the fit did not converge ({found.message})")
    return found.x[0], found.x[1], float(np.max(np.abs(found.fun)))


def band_gain_db(frequency, high_pass, low_pass):
    return -10 * np.log10((1 + (high_pass / frequency) ** 2) * (1 + (frequency / low_pass) ** 2) ** STAGE_POLES)


def fit_band(noise, index):
    """High-pass edge and stage pole that give the 2 MHz and 20 MHz gains against 10 MHz."""
    centre = figure(noise, "noise", f"gain_range{index}_10mhz_db")
    targets = np.array([figure(noise, "noise", f"gain_range{index}_2mhz_db") - centre,
                        figure(noise, "noise", f"gain_range{index}_20mhz_db") - centre])

    def residual(p):
        high_pass, low_pass = 10 ** p
        shape = [band_gain_db(f, high_pass, low_pass) - band_gain_db(BAND_HZ, high_pass, low_pass)
                 for f in (2e6, 20e6)]
        return np.array(shape) - targets

    found = least_squares(residual, x0=[5.5, 7.5], bounds=([3.0, 7.1], [6.7, 10.0]))
    if not found.success:
        raise InputError(f"noise: the band fit of range {index} did not converge ({found.message})")
    high_pass, low_pass = 10 ** found.x
    return high_pass, low_pass, float(np.max(np.abs(found.fun)))


def model_card(blocks):
    pga, la, rect, out, noise = (blocks[name] for name in ("pga", "la", "rect", "out", "noise"))

    # Small-signal gains come from the .ac of the noise bench, in place on the
    # drawn core, because the schematic block benches read about 0.2 dB a
    # stage higher than the extracted cascade.
    stages = {index: [figure(noise, "noise", f"stage{k}_range{index}_db") for k in range(5)] for index in (0, 1)}
    pga_gain0 = 10 ** (stages[0][0] / 20)
    pga_gain1 = 10 ** (stages[1][0] / 20)
    la_gain = 10 ** (np.mean([(stages[i][3] - stages[i][0]) / 3 for i in (0, 1)]) / 20)
    la_gain_last = 10 ** (np.mean([stages[i][4] - stages[i][3] for i in (0, 1)]) / 20)

    # The limit and its shape come from the LA bench curve, fitted with the
    # gain of that bench.
    la_limit, la_shape, la_error = fit_limiter(la, 10 ** (figure(la, "la", "stage_gain_db") / 20))

    saturation, offset, scale, gradient, rect_error = fit_rectifier(rect)
    pga_fit = fit_pga(pga, pga_gain0, (saturation, offset, scale, gradient))
    high_pass0, low_pass0, band_error0 = fit_band(noise, 0)
    high_pass1, low_pass1, band_error1 = fit_band(noise, 1)

    # The summing load compresses by a few percent at the top, so its static
    # curve is fitted with a square term.
    isum_zero = OUT_POINTS_UA[0] * 1e-6
    currents = np.array(OUT_POINTS_UA) * 1e-6 - isum_zero
    voltages = np.array([figure(out, "out", f"curve_{point}ua_v") for point in OUT_POINTS_UA])
    out_curvature, out_gain, out_zero = np.polyfit(currents, voltages, 2)
    out_error = float(np.max(np.abs(np.polyval([out_curvature, out_gain, out_zero], currents) - voltages)))

    card = {
        "pga_gain0":       pga_gain0,
        "pga_gain1":       pga_gain1,
        "pga_expansion":   pga_fit["expansion"],
        "pga_power":       pga_fit["power"],
        "pga_mix":         pga_fit["mix"],
        "pga_norm":        pga_fit["norm"],
        "pga_sign":        pga_fit["sign"],
        "pga_limit":       pga_fit["limit"],
        "pga_shape":       PGA_SHAPE,
        "high_pass0":      high_pass0,
        "low_pass0":       low_pass0,
        "high_pass1":      high_pass1,
        "low_pass1":       low_pass1,
        "band_frequency":  BAND_HZ,
        "la_gain":         la_gain,
        "la_gain_last":    la_gain_last,
        "la_limit":        la_limit,
        "la_shape":        la_shape,
        "rect_saturation": saturation,
        "rect_offset":     offset,
        "rect_scale":      scale,
        "rect_gradient":   gradient,
        "out_zero":        out_zero,
        "isum_zero":       isum_zero,
        "out_gain":        out_gain,
        "out_curvature":   out_curvature,
        "out_tau":         figure(out, "out", "tau_ns") * 1e-9,
        "noise0":          figure(noise, "noise", "noise_range0_uv") * 1e-6,
        "noise1":          figure(noise, "noise", "noise_range1_uv") * 1e-6,
    }
    fit = {"pga_fit_error": pga_fit["error"], "la_fit_error": la_error, "rect_fit_error_ua": rect_error,
           "out_fit_error_mv": out_error * 1e3,
           "band_fit_error_db": max(band_error0, band_error1)}
    return card, fit


def card_text(card):
    lines = [".model pawl_model pawl_detector"]
    lines += [f"+ {name:<16} = {value:.8g}" for name, value in card.items()]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# sweep figures
# ------------------------------------------------------------------------------

def read_sweeps(name, plan, noise):
    folder = run_folder() / name
    schedule = {
        "frequency_hz": spice_number(plan["freq"]),
        "dwell_s":      spice_number(plan["dwell"]),
        "settle_s":     spice_number(plan["settle"]),
        "start_s":      spice_number(plan["start"]),
        "levels":       spice_number(plan["levels"]),
    }
    ranges = {}
    for index in (0, 1):
        [(time, vout)] = read_wrdata(folder / f"range{index}.txt")
        means = sweep_means(time, vout, schedule["frequency_hz"], schedule)
        levels = spice_number(plan[f"first{index}"]) + spice_number(plan["step"]) * np.arange(len(means))
        heard = conformance.with_noise(levels, means, noise[index])
        span, slope, offset, error = conformance.measure_range(levels, heard)
        ranges[index] = {
            "time": time, "vout": vout, "levels": levels, "means": means, "heard": heard,
            "noise": noise[index], "span": span, "slope": slope, "offset": offset, "error": error,
            "intercept": -offset / slope,
            "ripple": ripple(time, vout, schedule),
        }
    return schedule, ranges


def ripple(time, vout, schedule):
    """Largest peak-to-peak VOUT over the settled part of any level."""
    worst = 0.0
    for k in range(int(schedule["levels"])):
        begin = schedule["start_s"] + k * schedule["dwell_s"]
        inside = (time >= begin + schedule["settle_s"]) & (time <= begin + schedule["dwell_s"])
        worst = max(worst, float(np.ptp(vout[inside])))
    return worst


def settling(sweep, schedule, window):
    """Median time after a level step for the cycle mean to stay within a tenth of the step."""
    period = 1 / schedule["frequency_hz"]
    times, means = moving_mean(sweep["time"], sweep["vout"], period)
    found = []
    for k in range(window[0] + 1, window[1] + 1):
        begin = schedule["start_s"] + k * schedule["dwell_s"]
        end = begin + schedule["dwell_s"]
        change = sweep["means"][k] - sweep["means"][k - 1]
        if change == 0:
            continue
        inside = (times >= begin) & (times <= end)
        outside = np.abs(means[inside] - sweep["means"][k]) > 0.1 * abs(change)
        late = times[inside][outside]
        found.append((late[-1] if late.size else begin) - begin)
    if not found:
        raise InputError("no level step inside the span to time the settling")
    return float(np.median(found))


def span_window(sweep):
    """First and last sweep index of the longest run that holds the conformance limit."""
    run = conformance.best_run(sweep["levels"], sweep["heard"])
    if run is None:
        raise InputError("the transistor sweep has no run within the conformance limit")
    return run[1], run[2]


# ------------------------------------------------------------------------------
# bench steps
# ------------------------------------------------------------------------------

def check_inputs():
    run_folder()
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(key) or not pathlib.Path(os.environ[key]).is_file():
            raise InputError(f"{key} does not name a file")
    if not OSDI.is_file():
        raise InputError(f"{OSDI}: no compiled model; run make model")


def plan_text(plan):
    """The sweep plan as .param lines, with a time step of at least 256 points a cycle.

    The model's stages are functions, not nodes, so the step control cannot
    see their edges. The rectified pulses have gaps of a few ns at each zero
    crossing, and a step that divides the period samples them at the same
    phase every cycle. At 64 points a cycle the mean moved by 0.3 dB when the
    band edges moved the phase by a fraction of a degree.
    """
    step = min(0.25e-9, 1 / (256 * spice_number(plan["freq"])))
    return "".join(f".param {key} = {value}\n" for key, value in plan.items()) + f".param tstep = {step:.4g}\n"


def band_plan(plan, frequency):
    """The sweep plan at another frequency, each dwell long enough for whole cycles after settling."""
    dwell = max(spice_number(plan["dwell"]), spice_number(plan["settle"]) + RECORD_CYCLES / frequency)
    return dict(plan, freq=f"{frequency:g}", dwell=f"{dwell:.4g}")


def characterise():
    """The model card from the block benches at the corner."""
    # Each run waits for the last, because signoff's workers already fill the cores.
    blocks = {name: simulate(name, deck) for name, deck in BLOCK_DECKS.items()}
    return model_card(blocks)


def run_model(name, plan, card):
    simulate(name, MODEL_DECK, kit=False, osdi=True, files={"plan.inc": plan_text(plan), "card.inc": card_text(card)})


def model_noise(name):
    figures = read_schedule(run_folder() / name / "noise.txt", numbers=("noise_range0_v", "noise_range1_v"))
    return [figures["noise_range0_v"], figures["noise_range1_v"]]


def model_sweep(plan):
    """The card fitted at the corner and the model's conformance sweep with it."""
    card, fit = characterise()
    run_model("model", plan, card)
    schedule, model = read_sweeps("model", plan, model_noise("model"))
    return card, fit, schedule, model


def print_model_range(index, sweep):
    print(f"model_noise_range{index}_uv = {sweep['noise'] * 1e6:.2f}")
    print(f"model_span_range{index}_db = {sweep['span']:.3f}")
    print(f"model_slope_range{index}_mv_db = {sweep['slope'] * 1e3:.4f}")
    print(f"model_intercept_range{index}_dbv = {sweep['intercept']:.3f}")


def print_card(card, fit):
    for name, value in {**card, **fit}.items():
        print(f"{name} = {value:.6g}")


def write_table(model, transistor):
    """Both sweeps per level, for the datasheet plots."""
    with open(run_folder() / "model_conformance.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["range", "level_dbv", "vout_model_v", "vout_transistor_v", "difference_db"])
        for index in (0, 1):
            m, t = model[index], transistor[index]
            for level, vm, vt in zip(t["levels"], m["heard"], t["heard"]):
                table.writerow([index, f"{level:.2f}", f"{vm:.6f}", f"{vt:.6f}", f"{(vm - vt) / t['slope']:.4f}"])


# ------------------------------------------------------------------------------
# model card alone
# ------------------------------------------------------------------------------

def card_figures():
    check_inputs()
    card, fit, _, model = model_sweep(sweep_plan())
    for index in (0, 1):
        print_model_range(index, model[index])
    print_card(card, fit)


# ------------------------------------------------------------------------------
# agreement with the transistors
# ------------------------------------------------------------------------------

def check():
    check_inputs()
    plan = sweep_plan()
    card, fit, schedule, model = model_sweep(plan)
    simulate("transistor", SWEEP_DECK)

    noise_transistor = read_schedule(run_folder() / "transistor" / "schedule.txt",
                                     numbers=("noise_range0_v", "noise_range1_v"))
    _, transistor = read_sweeps("transistor", plan,
                                [noise_transistor["noise_range0_v"], noise_transistor["noise_range1_v"]])
    write_table(model, transistor)

    # agreement over every level of both sweeps, in dB of the transistor slope
    agreement, worst_range, worst_level = 0.0, 0, 0.0
    for index in (0, 1):
        difference = np.abs(model[index]["heard"] - transistor[index]["heard"]) / transistor[index]["slope"]
        k = int(np.argmax(difference))
        if difference[k] > agreement:
            agreement, worst_range, worst_level = float(difference[k]), index, float(transistor[index]["levels"][k])

    print(f"agreement_db = {agreement:.4f}")
    print(f"agreement_worst_range = {worst_range}")
    print(f"agreement_worst_level_dbv = {worst_level:.1f}")

    slope_difference, intercept_difference, ratios = 0.0, 0.0, {"ripple": [], "settle": []}
    for index in (0, 1):
        m, t = model[index], transistor[index]
        window = span_window(t)
        settle_model = settling(m, schedule, window)
        settle_transistor = settling(t, schedule, window)

        print_model_range(index, m)
        print(f"transistor_slope_range{index}_mv_db = {t['slope'] * 1e3:.4f}")
        print(f"transistor_intercept_range{index}_dbv = {t['intercept']:.3f}")
        print(f"model_ripple_range{index}_mv = {m['ripple'] * 1e3:.3f}")
        print(f"transistor_ripple_range{index}_mv = {t['ripple'] * 1e3:.3f}")
        print(f"model_settle_range{index}_ns = {settle_model * 1e9:.1f}")
        print(f"transistor_settle_range{index}_ns = {settle_transistor * 1e9:.1f}")

        slope_difference = max(slope_difference, abs(m["slope"] / t["slope"] - 1) * 100)
        intercept_difference = max(intercept_difference, abs(m["intercept"] - t["intercept"]))
        ratios["ripple"].append(m["ripple"] / t["ripple"])
        ratios["settle"].append(settle_model / settle_transistor)

    print(f"slope_difference_pct = {slope_difference:.3f}")
    print(f"intercept_difference_db = {intercept_difference:.3f}")

    # the ratio of either range that lies farthest from 1
    for name, values in ratios.items():
        print(f"{name}_ratio = {max(values, key=lambda value: abs(np.log(value))):.3f}")
    print_card(card, fit)


# ------------------------------------------------------------------------------
# long records on the model
# ------------------------------------------------------------------------------

def records():
    check_inputs()
    plan = sweep_plan()
    card, fit = characterise()

    fine = dict(plan, step=str(RECORD_STEP_DB),
                levels=str(int(spice_number(plan["levels"]) * spice_number(plan["step"]) / RECORD_STEP_DB)))
    run_model("fine", fine, card)
    for frequency in RECORD_FREQUENCIES:
        run_model(f"band_{frequency / 1e6:g}mhz", band_plan(plan, frequency), card)

    # conformance at fine steps
    _, fine_sweep = read_sweeps("fine", fine, model_noise("fine"))
    for index, sweep in fine_sweep.items():
        print(f"fine_span_range{index}_db = {sweep['span']:.2f}")
        print(f"fine_slope_range{index}_mv_db = {sweep['slope'] * 1e3:.4f}")
        print(f"fine_intercept_range{index}_dbv = {sweep['intercept']:.3f}")
        print(f"fine_error_range{index}_db = {sweep['error']:.3f}")
    with open(run_folder() / "model_fine.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["range", "level_dbv", "vout_v", "error_db"])
        for index, sweep in fine_sweep.items():
            errors = conformance.errors_db(sweep["levels"], sweep["heard"], sweep["slope"], sweep["offset"])
            for level, vout, error in zip(sweep["levels"], sweep["heard"], errors):
                table.writerow([index, f"{level:.2f}", f"{vout:.6f}", f"{error:.4f}"])

    # response against 10 MHz, over the 10 MHz span of each range
    band = {}
    for frequency in RECORD_FREQUENCIES:
        name = f"band_{frequency / 1e6:g}mhz"
        _, band[frequency] = read_sweeps(name, band_plan(plan, frequency), model_noise(name))
    centre = band[BAND_HZ]
    for index in (0, 1):
        first, last = span_window(centre[index])
        for frequency in RECORD_FREQUENCIES:
            shift = (band[frequency][index]["heard"] - centre[index]["heard"]) / centre[index]["slope"]
            worst = shift[first:last + 1][np.argmax(np.abs(shift[first:last + 1]))]
            print(f"response_{frequency / 1e6:g}mhz_range{index}_db = {worst:.3f}")
            print(f"span_{frequency / 1e6:g}mhz_range{index}_db = {band[frequency][index]['span']:.2f}")
    print_card(card, fit)


if __name__ == "__main__":
    modes = {"check": check, "card": card_figures, "records": records}
    mode = sys.argv[1] if len(sys.argv) > 1 else "check"
    if mode not in modes:
        sys.exit(f"error: unknown mode {mode!r}; use check, card or records")
    main_guard(modes[mode])
