# ==============================================================================
# reading_budget.py  mid-range reading changes split into block terms
# ==============================================================================

import argparse
import math
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

from reading import SLOPE_V_DB  # noqa: E402
from signals import InputError, main_guard  # noqa: E402

# ------------------------------------------------------------------------------
# benches, corners and cases
# ------------------------------------------------------------------------------

CONFIG  = "benches/reading_budget.toml"
TYPICAL = "tt_27c_1v80"
CORNERS = (TYPICAL, "sf_27c_1v80", "fs_27c_1v80", "ff_85c_1v98", "ff_85c_1v62")
SWEEPS  = {"vdd": (1.62, 1.98), "temp": (-40.0, 85.0)}

FIGURES = {
    "la":   ("stage_gain_db", "la_ua"),
    "pga":  ("gain_range0_db", "gain_range1_db"),
    "rect": ("step_ua", "knee_mv"),
    "bias": ("igm_ua", "iref_ua"),
    "out":  ("vout_zero_v", "vout_top_v", "isum_zero_ua", "isum_top_ua"),
}


def plain(corner):
    return (corner, None, None)


# The ff_85c_1v62 and ff_85c_1v98 corners are the supply pair at ff and 85 C,
# so that move needs no sweep of its own.
CASES = (
    ("Supply at tt, 1.62 to 1.98 V",         (TYPICAL, "vdd", 1.62),    (TYPICAL, "vdd", 1.98)),
    ("Supply at ff and 85 C, 1.62 to 1.98 V", plain("ff_85c_1v62"),     plain("ff_85c_1v98")),
    ("Temperature at tt, -40 to 85 C",        (TYPICAL, "temp", -40.0), (TYPICAL, "temp", 85.0)),
    ("sf_27c_1v80 against tt_27c_1v80",       plain(TYPICAL),           plain("sf_27c_1v80")),
    ("fs_27c_1v80 against tt_27c_1v80",       plain(TYPICAL),           plain("fs_27c_1v80")),
    ("ff_85c_1v98 against tt_27c_1v80",       plain(TYPICAL),           plain("ff_85c_1v98")),
    ("ff_85c_1v62 against tt_27c_1v80",       plain(TYPICAL),           plain("ff_85c_1v62")),
)

TERMS = (
    ("pga0",   "PGA gain, range 0"),
    ("pga1",   "PGA gain, range 1"),
    ("la",     "LA cascade gain"),
    ("knee",   "Rectifier knee"),
    ("step",   "Rectifier step"),
    ("mirror", "Output mirror and ROUT"),
    ("zero",   "Zero-signal VOUT"),
)

# ------------------------------------------------------------------------------
# reading model
# ------------------------------------------------------------------------------

SLOPE       = sum(SLOPE_V_DB.values()) / len(SLOPE_V_DB)
HEIGHT_DB   = 55.0
LA_STAGES   = 4
NOTABLE_DB  = 0.3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE   = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?: (?P<name>\w+)=(?P<value>\S+))?: (?P<rest>.*)$")
ITEM   = re.compile(rf"^(\w+)=({NUMBER})$")
MORE   = re.compile(r" and \d+ more$")


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------

def runs():
    """Each signoff sim call as (bench, corner, sweep name or None)."""
    found = []
    for bench in FIGURES:
        found += [(bench, TYPICAL, name) for name in SWEEPS]
        found += [(bench, corner, None) for corner in CORNERS]
    return found


def stem(bench, corner, name):
    return f"{bench}.{corner}" + (f".{name}" if name else "")


def simulate(folder, run):
    bench, corner, name = run
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "--out", str((folder / "runs" / stem(*run)).resolve())]
    if name:
        command += ["--at", f"{name}=" + ",".join(f"{value:g}" for value in SWEEPS[name])]
    with open(folder / f"{stem(*run)}.log", "w") as handle:
        subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)


def run_all(folder):
    """The calls run one after another, since signoff's own workers fill the cores. signoff
    exits non-zero on a missed row too, so each run is judged later by the figures in its log."""
    folder.mkdir(parents=True, exist_ok=True)
    plan = runs()
    started = time.monotonic()
    for run in plan:
        simulate(folder, run)
    wall = time.monotonic() - started
    print(f"{len(plan)} signoff sim calls, wall time {wall:.0f} s", file=sys.stderr)


# ------------------------------------------------------------------------------
# results
# ------------------------------------------------------------------------------

def describe(condition):
    corner, name, value = condition
    return corner if name is None else f"{corner} {name}={value:g}"


def conditions(corner, name):
    if name is None:
        return [plain(corner)]
    return [(corner, name, value) for value in SWEEPS[name]]


def same_condition(condition, name, value):
    if name != condition[1]:
        return False
    if name is None:
        return True
    try:
        return abs(float(value) - condition[2]) < 1e-9
    except ValueError:
        return False


def read_log(path, bench, expected):
    """Figures of one bench at each expected condition, from signoff's figure lines."""
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    found = {}
    for number, line in enumerate(lines, 1):
        match = LINE.match(line)
        if not match or match["bench"] != bench:
            continue
        condition = next((c for c in expected if c[0] == match["corner"]
                          and same_condition(c, match["name"], match["value"])), None)
        if condition is None:
            raise InputError(f"{path}: line {number}: {bench} ran at a condition that was not asked for: "
                             f"{line.split(':')[0]!r}")
        items = MORE.sub("", match["rest"]).split(", ")
        if not re.match(r"^\w+=", items[0]):
            raise InputError(f"{path}: {bench} at {describe(condition)} failed: {match['rest']}")
        figures = {}
        for item in items:
            parsed = ITEM.match(item.strip())
            if not parsed:
                raise InputError(f"{path}: line {number}: {item.strip()!r} is not a name=number figure")
            figures[parsed[1]] = float(parsed[2])
        found[condition] = figures

    last = next((line.strip() for line in reversed(lines) if line.strip()), "nothing")
    for condition in expected:
        if condition not in found:
            raise InputError(f"{path}: no figures of {bench} at {describe(condition)}, the log ends with {last!r}")
        for key in FIGURES[bench]:
            if key not in found[condition]:
                raise InputError(f"{path}: {bench} at {describe(condition)} printed no {key}")
    return found


def read_all(folder):
    """Figures by condition and bench, or one error that names every bad log."""
    if not folder.is_dir():
        raise InputError(f"{folder}: no such folder")
    results, problems = {}, []
    for bench, corner, name in runs():
        try:
            found = read_log(folder / f"{stem(bench, corner, name)}.log", bench, conditions(corner, name))
        except InputError as error:
            problems.append(str(error))
            continue
        for condition, figures in found.items():
            results.setdefault(condition, {})[bench] = figures
    if problems:
        raise InputError("\nerror: ".join(problems))
    return results


# ------------------------------------------------------------------------------
# terms
# ------------------------------------------------------------------------------

def positive(figures, bench, key, condition):
    value = figures[bench][key]
    if value <= 0:
        raise InputError(f"{bench} at {describe(condition)}: {key} = {value} is not positive")
    return value


def transresistance(figures, condition):
    """Output mirror ratio times ROUT, from the two isum levels of the out bench."""
    out = figures["out"]
    span = out["isum_top_ua"] - out["isum_zero_ua"]
    if span <= 0:
        raise InputError(f"out at {describe(condition)}: isum_top_ua is not above isum_zero_ua")
    value = (out["vout_top_v"] - out["vout_zero_v"]) / (span * 1e-6)
    if value <= 0:
        raise InputError(f"out at {describe(condition)}: vout_top_v is not above vout_zero_v")
    return value


def stages_ahead(figures, condition, height):
    """LA stages ahead of the rectifier that is halfway through its step at mid-range.

    R4 steps up first, so with n rectifier steps above the zero-signal VOUT the
    rectifier halfway through its step sits behind 4.5 - n stages. Only those
    stage gains move the mid-range reading. The stage gain also spaces the
    rectifiers and so sets the slope, which takes back the rest of the move of
    the intercept.
    """
    step_v = transresistance(figures, condition) * positive(figures, "rect", "step_ua", condition) * 1e-6
    steps_up = (SLOPE * height - figures["out"]["vout_zero_v"]) / step_v
    return min(max(LA_STAGES + 0.5 - steps_up, 0.0), float(LA_STAGES))


def split(results, reference, moved, height):
    """Terms of the mid-range reading change from the reference to the moved condition, in dB."""
    r, m = results[reference], results[moved]

    def change(bench, key):
        return m[bench][key] - r[bench][key]

    def ratio(bench, key):
        return positive(m, bench, key, moved) / positive(r, bench, key, reference)

    mirror = transresistance(m, moved) / transresistance(r, reference) - 1
    stages = stages_ahead(r, reference, height)

    terms = {
        "pga0":   change("pga", "gain_range0_db"),                 # dB for dB, range 0 only
        "pga1":   change("pga", "gain_range1_db"),                 # dB for dB, range 1 only
        "la":     stages * change("la", "stage_gain_db"),          # stage gains ahead of the mid-range rectifier
        "knee":   -20 * math.log10(ratio("rect", "knee_mv")),      # a higher knee needs more input
        "step":   (ratio("rect", "step_ua") - 1) * height,         # slope change at the height
        "mirror": mirror * height,                                 # slope change at the height
        "zero":   (change("out", "vout_zero_v")                    # offset over the slope, less the share
                   - mirror * r["out"]["vout_zero_v"]) / SLOPE,    # that the mirror term counts
    }
    common = sum(terms[key] for key in ("la", "knee", "step", "mirror", "zero"))
    terms["sum0"] = terms["pga0"] + common
    terms["sum1"] = terms["pga1"] + common

    causes = {
        "igm":    (ratio("bias", "igm_ua") - 1) * 100,
        "iref":   (ratio("bias", "iref_ua") - 1) * 100,
        "la_ua":  (ratio("la", "la_ua") - 1) * 100,
        "stages": stages,
    }
    return terms, causes


# ------------------------------------------------------------------------------
# tables
# ------------------------------------------------------------------------------

def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "   :stub-columns: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def signed(value, notable=False):
    text = f"{value:+.2f}".replace("-0.00", "+0.00")
    return f"**{text}**" if notable and abs(value) > NOTABLE_DB else text


def report(results, height):
    header = ["Term"] + [label for label, _, _ in CASES]
    splits = [split(results, reference, moved, height) for _, reference, moved in CASES]

    rows = [[label] + [signed(terms[key], notable=True) for terms, _ in splits] for key, label in TERMS]
    rows.append(["Sum, range 0"] + [signed(terms["sum0"]) for terms, _ in splits])
    rows.append(["Sum, range 1"] + [signed(terms["sum1"]) for terms, _ in splits])
    title = (f"Mid-range reading change in dB, slope terms at {height:g} dB over the intercept, "
             f"terms over {NOTABLE_DB} dB in bold")
    print(list_table(title, header, rows))
    print()

    causes = [
        ("I_GM change (%)",                                "igm",    "{:+.2f}"),
        ("I_REF change (%)",                               "iref",   "{:+.2f}"),
        ("LA supply current change (%)",                   "la_ua",  "{:+.2f}"),
        ("LA stages ahead of the mid-range rectifier",     "stages", "{:.2f}"),
    ]
    rows = [[label] + [form.format(found[key]) for _, found in splits] for label, key, form in causes]
    print(list_table("Bias currents and the LA factor behind the terms", ["Figure"] + header[1:], rows))


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Mid-range reading changes split into block terms")
    steps = parser.add_subparsers(dest="step", required=True)
    run = steps.add_parser("run", help="run the block benches into FOLDER, then print the tables")
    run.add_argument("folder")
    run.add_argument("--height", type=float, default=HEIGHT_DB, help="mid-range height over the intercept, dB")
    read = steps.add_parser("read", help="print the tables from the logs already in FOLDER")
    read.add_argument("folder")
    read.add_argument("--height", type=float, default=HEIGHT_DB, help="mid-range height over the intercept, dB")
    arguments = parser.parse_args()

    folder = pathlib.Path(arguments.folder)
    if arguments.step == "run":
        run_all(folder)
    report(read_all(folder), arguments.height)


if __name__ == "__main__":
    main_guard(main)
