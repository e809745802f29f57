# ==============================================================================
# test_merge_fingers.py  tests of the extracted finger merge
# ==============================================================================

import pathlib
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

SCRIPT = ROOT / "scripts" / "merge_fingers.py"


def merge(source, tmp_path):
    output = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), str(output)],
                          capture_output=True, text=True, timeout=60)
    return done, output


def devices(path):
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            found[fields[0]] = (fields[1:6], dict(item.split("=") for item in fields[6:]))
    return found


# ------------------------------------------------------------------------------
# merged groups
# ------------------------------------------------------------------------------

def test_parallel_fingers_become_one_device(tmp_path):
    done, output = merge(CASES / "fingers.spice", tmp_path)
    assert done.returncode == 0, done.stderr
    merged = devices(output)

    # three fingers, one of them swapped, at the finger's width
    nodes, values = merged["X0"]
    assert nodes == ["a", "b", "tail", "vss", "sky130_fd_pr__nfet_01v8"]
    assert values["w"] == "2" and values["l"] == "0.5"
    assert values["m"] == "3" and values["mult"] == "3"
    assert "X1" not in merged and "X2" not in merged

    # junction area summed by node and shared over the fingers
    assert float(values["ad"]) == pytest.approx((0.3 + 0.0 + 0.0) / 3)
    assert float(values["as"]) == pytest.approx((0.6 + 0.3 + 0.3) / 3)
    assert float(values["ps"]) == pytest.approx((5.2 + 2.6 + 2.6) / 3)


def test_other_lengths_and_gates_stay_apart(tmp_path):
    _, output = merge(CASES / "fingers.spice", tmp_path)
    merged = devices(output)
    assert merged["X3"][1]["m"] == "1"
    assert merged["X6"][1]["m"] == "1" and merged["X6"][1]["l"] == "0.6"


def test_shorted_dummies_keep_their_area_on_one_node(tmp_path):
    _, output = merge(CASES / "fingers.spice", tmp_path)
    _, values = devices(output)["X4"]
    assert values["m"] == "2"
    total = 2 * (float(values["ad"]) + float(values["as"]))
    assert total == pytest.approx(0.2 + 0.4 + 0.0 + 0.2)


def test_resistors_and_capacitors_are_copied(tmp_path):
    _, output = merge(CASES / "fingers.spice", tmp_path)
    text = output.read_text()
    assert "X7 vdd a vss sky130_fd_pr__res_high_po_0p35 l=26.43" in text
    assert "C0 a b 1.5e-15" in text


# ------------------------------------------------------------------------------
# bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["fingers_garbled.spice", "empty.txt", "no_such_netlist.spice"])
def test_bad_netlists_fail(tmp_path, name):
    done, output = merge(CASES / name, tmp_path)
    assert done.returncode != 0
    assert "error:" in done.stderr
    assert not output.exists()
