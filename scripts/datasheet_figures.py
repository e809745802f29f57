#!/usr/bin/env python3
# ==============================================================================
# datasheet_figures.py  datasheet plots and spreads from a sign-off run
# ==============================================================================

import argparse
import csv
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

import conformance  # noqa: E402
from signals import InputError, read_schedule, read_wrdata  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt_27c_1v80", "ss_n40c_1v62", "ff_85c_1v98", "ff_85c_1v62")
COLORS  = {"tt_27c_1v80": "tab:green", "ss_n40c_1v62": "tab:blue", "ff_85c_1v98": "tab:red",
           "ff_85c_1v62": "tab:orange"}
WAKEUP  = "count_{count}_position_0.5_rangesel_0"
SAMPLES = 10
DPI     = 100


# ------------------------------------------------------------------------------
# input files
# ------------------------------------------------------------------------------

def need(path):
    if not path.is_file():
        sys.exit(f"error: {path}: no such file; run signoff run signoff/pawl.toml first")
    return path


def read_table(path, columns):
    with open(need(path), newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) != set(columns):
        sys.exit(f"error: {path}: not a table with the columns {', '.join(columns)}")
    try:
        return {key: np.array([float(row[key]) for row in rows]) for key in columns}
    except ValueError as error:
        sys.exit(f"error: {path}: {error}")


def read_columns(path, count):
    """The value columns of an ngspice wrdata file on the time axis of the first."""
    try:
        pairs = read_wrdata(need(path), vectors=count)
    except InputError as error:
        sys.exit(f"error: {error}")
    return pairs[0][0], [values for _, values in pairs]


def pick(table, index):
    chosen = table["range"] == index
    return {key: values[chosen] for key, values in table.items()}


# ------------------------------------------------------------------------------
# plots
# ------------------------------------------------------------------------------

def plot_model(spec, out):
    """Error against each curve's own line, the model beside the transistors."""
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), dpi=DPI, sharey=True)
    columns = ("range", "level_dbv", "vout_model_v", "vout_transistor_v", "difference_db")
    for corner in CORNERS:
        table = read_table(spec / "model" / corner / "model_conformance.csv", columns)
        for axis, index in zip(axes, (0, 1)):
            rows = pick(table, index)
            for key, style, view in (("vout_transistor_v", "-", "extracted"), ("vout_model_v", "--", "model")):
                _, slope, offset, _ = conformance.measure_range(rows["level_dbv"], rows[key])
                error = conformance.errors_db(rows["level_dbv"], rows[key], slope, offset)
                axis.plot(rows["level_dbv"], error, style, color=COLORS[corner], label=f"{corner}, {view}")
    for axis, index in zip(axes, (0, 1)):
        axis.axhspan(-1, 1, color="0.9")
        axis.set_ylim(-3, 3)
        axis.set_xlabel("input level (dBV)")
        axis.set_title(f"Range {index}, noise counted", fontsize=9)
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("error against own line (dB)")
    axes[1].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out / "model_error.png")
    plt.close(figure)


def plot_transfer(spec, out):
    columns = ("range", "level_dbv", "vout_noiseless_v", "vout_with_noise_v", "error_db")
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=DPI)
    for corner in CORNERS:
        table = read_table(spec / "conformance" / corner / "conformance.csv", columns)
        for index, style in ((0, "-"), (1, "--")):
            rows = pick(table, index)
            axis.plot(rows["level_dbv"], rows["vout_with_noise_v"], style, color=COLORS[corner],
                      label=f"range {index}, {corner}")
    axis.set_xlabel("input level (dBV)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title("Transfer at 10 MHz, noise counted, extracted core", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out / "transfer.png")
    plt.close(figure)


def plot_wakeup(spec, out):
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.4), dpi=DPI, sharex=True, height_ratios=(2, 1))
    for corner in CORNERS:
        for count, style in ((0, "-"), (15, "--")):
            folder = spec / "wakeup" / f"{corner}_{WAKEUP.format(count=count)}"
            time, (vout, valid) = read_columns(folder / "wakeup.txt", 2)
            axes[0].plot(time * 1e6, vout, style, color=COLORS[corner], label=f"{corner}, COUNT {count}")
            if corner != "tt_27c_1v80":
                continue
            pin_time, (enable, hold) = read_columns(folder / "wakeup_pins.txt", 2)
            axes[1].plot(pin_time * 1e6, enable, style, color="0.5", label=f"EN, COUNT {count}" if count == 0 else None)
            axes[1].plot(pin_time * 1e6, hold, style, color="tab:orange", label=f"HOLD, COUNT {count}")
            axes[1].plot(time * 1e6, valid, style, color="tab:purple", label=f"VALID, COUNT {count}")
    axes[0].set_ylabel("VOUT (V)")
    axes[0].set_title("Wake-up at mid range 0, extracted core; pins at tt_27c_1v80", fontsize=9)
    axes[0].legend(fontsize=6, ncol=2)
    axes[1].set_ylabel("pins (V)")
    axes[1].set_xlabel("time (µs)")
    axes[1].legend(fontsize=6, ncol=3)
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "wakeup.png")
    plt.close(figure)


def plot_noise(spec, out):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=DPI)
    for corner in CORNERS:
        for index, style in ((0, "-"), (1, "--")):
            frequency, (density,) = read_columns(spec / "noise" / corner / f"noise_density{index}.txt", 1)
            axis.loglog(frequency, density * 1e9, style, color=COLORS[corner], label=f"range {index}, {corner}")
    axis.set_xlim(1e5, 1e9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/√Hz)")
    axis.set_title("Noise at the last rectifier over the 10 MHz gain, .noise, extracted core", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out / "noise_density.png")
    plt.close(figure)


# ------------------------------------------------------------------------------
# mismatch spread
# ------------------------------------------------------------------------------

def mismatch_table(spec):
    """Least, mean, greatest and sigma of span, slope and intercept over the samples."""
    keys = [(f"span_range{i}_db", f"Span with the noise, range {i} (dB)") for i in (0, 1)]
    keys += [(f"slope_range{i}_mv_db", f"Slope, range {i} (mV/dB)") for i in (0, 1)]
    keys += [(f"intercept_range{i}_dbv", f"Intercept, range {i} (dBV)") for i in (0, 1)]
    keys += [("range_shift_db", "Range shift (dB)")]
    try:
        samples = [read_schedule(need(spec / "conformance" / f"tt_27c_1v80_sample_{k}" / "post.log"),
                                 numbers=[key for key, _ in keys]) for k in range(1, SAMPLES + 1)]
    except InputError as error:
        sys.exit(f"error: {error}")
    lines = ["Figure;Least;Mean;Greatest;Sigma"]
    for key, label in keys:
        values = np.array([figures[key] for figures in samples])
        lines.append(f"{label};{values.min():.2f};{values.mean():.2f};{values.max():.2f};{values.std(ddof=1):.2f}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots and mismatch spread from a sign-off run")
    parser.add_argument("spec", type=pathlib.Path, nargs="?", default=ROOT / "build" / "signoff" / "pawl" / "spec",
                        help="spec folder of signoff run signoff/pawl.toml")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "figures")
    args = parser.parse_args()
    if not args.spec.is_dir():
        sys.exit(f"error: {args.spec} is not a folder; run signoff run signoff/pawl.toml first")
    args.out.mkdir(parents=True, exist_ok=True)

    plot_model(args.spec, args.out)
    plot_transfer(args.spec, args.out)
    plot_wakeup(args.spec, args.out)
    plot_noise(args.spec, args.out)
    for line in mismatch_table(args.spec):
        print(line)


if __name__ == "__main__":
    main()
