import math
import os
import sys

import pytest

HERE = os.path.dirname(__file__)
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import noise_budget  # noqa: E402
from noise_budget import NoiseError  # noqa: E402


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    return str(path)


def spectrum(path, frequency, devices, load_thermal=1e-11):
    """A 'print all' record with device totals (V/rtHz) and a component each."""
    lines = [f"frequency = {frequency:.10e}", "inoise_spectrum = 1.0e-09"]
    total = 0.0
    for name, density in devices.items():
        lines.append(f"onoise_{name} = {density:.10e}")
        lines.append(f"onoise_{name}_thermal = {density:.10e}")
        total += density ** 2
    lines.append("onoise_n.xdut.xload.x2.nr1_body thermal noise = "
                 f"{load_thermal:.10e}")
    lines.append(f"onoise_spectrum = {math.sqrt(total):.10e}")
    return write(path, "\n".join(lines) + "\n")


RF_DEVICES = {
    "rrf": 1e-10,
    "n.xdut.xbalun.x3.nsg13_lv_nmos": 2e-10,
    "n.xdut.xquad.x1.nsg13_lv_nmos": 0.5e-10,
    "n.xdut.xdac.xp1.nsg13_lv_pmos": 3e-10,       # large at the RF, not counted there
    "n.xdut.xload.x2.nr1": 0.1e-10,
}
IF_DEVICES = {
    "rrf": 1e-12,
    "n.xdut.xbalun.x3.nsg13_lv_nmos": 5e-9,       # large at the IF, not counted there
    "n.xdut.xdac.xp1.nsg13_lv_pmos": 2e-9,
    "n.xdut.xload.x2.nr1": 1e-9,
}


def test_budget_known_answer():
    rf = {name: value ** 2 for name, value in RF_DEVICES.items()}
    low = {name: value ** 2 for name, value in IF_DEVICES.items()}
    # the IF side is referred to the RF output by (20 / 500)^2
    factor, shares = noise_budget.budget(rf, low, 20.0, 500.0)
    scale = (20.0 / 500.0) ** 2
    rf_side = 1e-20 + 4e-20 + 0.25e-20
    if_side = scale * (4e-18 + 1e-18)
    assert factor == pytest.approx(math.pi ** 2 / 8 * (rf_side + if_side) / 1e-20)
    assert shares["trim_dac"] == pytest.approx(100 * scale * 4e-18 / (rf_side + if_side))
    assert shares["balun"] == pytest.approx(100 * 4e-20 / (rf_side + if_side))
    assert sum(shares.values()) == pytest.approx(100)


def test_impedance_ratio_is_not_inverted():
    rf = {name: value ** 2 for name, value in RF_DEVICES.items()}
    low = {name: value ** 2 for name, value in IF_DEVICES.items()}
    wide, _ = noise_budget.budget(rf, low, 20.0, 500.0)
    inverted, _ = noise_budget.budget(rf, low, 500.0, 20.0)
    assert inverted > 100 * wide


def test_blocks_by_name():
    assert noise_budget.block_of("rrf") == "source"
    assert noise_budget.block_of("rlo270") == "lo_drive"
    assert noise_budget.block_of("n.xdut.xpre.xrn.nr1") == "preamp"
    assert noise_budget.block_of("r.xdut.xload.rfloat0") == "if_load"
    assert noise_budget.block_of("n.xsense_a.nsg13_lv_nmos") == "fixture"
    with pytest.raises(NoiseError, match="no known block"):
        noise_budget.block_of("n.xdut.xnew.x1.nsg13_lv_nmos")


def test_record_reads_device_totals(tmp_path):
    path = spectrum(tmp_path / "nf_rf.txt", 2.405e9, RF_DEVICES)
    totals, thermal = noise_budget.read_spectrum(path, 2.405e9)
    assert totals["n.xdut.xbalun.x3.nsg13_lv_nmos"] == pytest.approx(4e-20)
    assert "n.xdut.xbalun.x3.nsg13_lv_nmos_thermal" not in totals
    assert thermal == {"n.xdut.xload.x2.nr1": pytest.approx(1e-11)}


def test_record_at_the_wrong_frequency_fails(tmp_path):
    path = spectrum(tmp_path / "nf_if.txt", 1e5, IF_DEVICES)
    with pytest.raises(NoiseError, match="expected"):
        noise_budget.read_spectrum(path, 5e6)


def test_record_that_misses_devices_fails(tmp_path):
    path = spectrum(tmp_path / "nf_rf.txt", 2.405e9, RF_DEVICES)
    lines = [line for line in open(path) if not line.startswith("onoise_rrf")]
    write(path, "".join(lines))
    with pytest.raises(NoiseError, match="adds to"):
        noise_budget.read_spectrum(path, 2.405e9)


def test_garbled_or_missing_record_fails(tmp_path):
    path = write(tmp_path / "nf_rf.txt", "frequency = 2.405e9\nonoise_rrf = 1e-10x\n")
    with pytest.raises(NoiseError, match=":2:"):
        noise_budget.read_spectrum(path, 2.405e9)
    with pytest.raises(NoiseError, match="no noise record"):
        noise_budget.read_spectrum(str(tmp_path / "absent.txt"), 2.405e9)


def test_silent_load_resistors_fail():
    with pytest.raises(NoiseError, match="IF load"):
        noise_budget.check_resistors({"n.xdut.xload.x2.nr1": 0.0, "n.xdut.xbalun.x66.nr1": 1e-11})
    assert noise_budget.check_resistors({"n.xdut.xload.x2.nr1": 5e-11,
                                         "n.xdut.xload.x5.nr1": 0.0}) == (1, 1)


def test_impedances_must_all_be_there(tmp_path):
    log = write(tmp_path / "run.log", "z_rf_ohm = 21.6\nz_if_ohm = 586\n")
    with pytest.raises(NoiseError, match="z_flicker_ohm"):
        noise_budget.read_impedances(log, ["z_rf_ohm", "z_if_ohm", "z_flicker_ohm"])
