import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import extract  # noqa: E402


def merged(case):
    with open(os.path.join(CASES, case + ".spice")) as handle:
        return extract.merge_netlist(handle.read(), case)


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "XC":
            params = dict(word.split("=") for word in words if "=" in word)
            found[words[0]] = (words[1:5], params)
    return found


def value(params, name):
    return extract.spice_number(params[name])


# MERGING
def test_fingers_in_both_orientations_merge():
    text, before, after = merged("fingers")
    assert (before, after) == (3, 1)
    nodes, params = devices(text)["X0"]
    assert nodes == ["d", "g", "s", "b"]
    assert value(params, "w") == pytest.approx(3.5e-6)
    assert value(params, "ad") == pytest.approx(1.35e-12)
    assert value(params, "as") == pytest.approx(2.7e-12)
    assert value(params, "pd") == pytest.approx(7.5e-6)
    assert value(params, "ps") == pytest.approx(10.5e-6)
    assert value(params, "l") == pytest.approx(0.13e-6)
    assert params["ng"] == "3"
    assert params["pre_layout"] == "0"


def test_other_length_gate_model_bulk_or_nets_stay_apart():
    text, before, after = merged("apart")
    assert (before, after) == (6, 6)
    found = devices(text)
    assert all(found[f"X{index}"][1]["ng"] == "1" for index in range(6))
    assert value(found["X1"][1], "l") == pytest.approx(0.26e-6)


def test_capacitances_are_kept():
    text, _, _ = merged("fingers")
    assert "C0 d s 1.5e-15" in text
    text, _, _ = merged("apart")
    found = devices(text)
    assert {"X6", "X7", "Cw0", "Cw1"} <= set(found)
    assert "Cw1 g s 3e-16" in text


# BAD INPUT
@pytest.mark.parametrize("case", ["garbled_number", "no_length", "unterminated"])
def test_garbled_netlist_fails(case):
    with pytest.raises(extract.ExtractError):
        merged(case)


def test_missing_netlist_fails(tmp_path):
    script = os.path.join(ROOT, "layout", "extract.py")
    result = subprocess.run([sys.executable, script, str(tmp_path), str(tmp_path / "out"), "nocell"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "nocell" in result.stderr
    assert not (tmp_path / "out" / "nocell.spice").exists()


def test_files_are_written(tmp_path):
    script = os.path.join(ROOT, "layout", "extract.py")
    result = subprocess.run([sys.executable, script, CASES, str(tmp_path), "fingers"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "3 MOS fingers into 1 devices" in result.stdout
    text = (tmp_path / "fingers.spice").read_text()
    assert text.count("sg13_lv_nmos") == 1
