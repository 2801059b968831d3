import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(__file__)
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import model_params  # noqa: E402
import model_records  # noqa: E402
from model_params import ModelError  # noqa: E402


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)
    return str(path)


# LOG READING
def test_echo_and_meas_lines_are_read(tmp_path):
    log = write(tmp_path / "run.log", "Doing analysis\nop_v_da = 0.538027\n"
                "idd_run             =  5.648227e-03 from=  2.000000e-08 to=  6.000000e-08\n")
    figures = model_params.read_figures(log, ["op_v_da", "idd_run"])
    assert figures == {"op_v_da": pytest.approx(0.538027), "idd_run": pytest.approx(5.648227e-3)}


def test_missing_figure_fails(tmp_path):
    log = write(tmp_path / "run.log", "op_v_da = 0.5\n")
    with pytest.raises(ModelError, match="op_v_db"):
        model_params.read_figures(log, ["op_v_da", "op_v_db"])


def test_garbled_figure_fails(tmp_path):
    log = write(tmp_path / "run.log", "op_v_da = 0.5x\n")
    with pytest.raises(ModelError, match="not a number"):
        model_params.read_figures(log, ["op_v_da"])


def test_failed_measure_fails(tmp_path):
    log = write(tmp_path / "run.log", "op_v_da = 0.5\nmeas p0_rise_95 failed!\n")
    with pytest.raises(ModelError):
        model_params.read_figures(log, ["op_v_da"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(ModelError, match="no log"):
        model_params.read_figures(str(tmp_path / "absent.log"), ["op_v_da"])


# PARAMETERS
IF_FREQUENCIES = np.geomspace(1e6, 50e6, 17)
IF_LOAD = {"r_load_ohm": 345.0, "c_if_common_f": 4.2e-12, "c_if_differential_f": 5.8e-12,
           "r_preamp_in_common_ohm": 3200.0, "r_preamp_in_differential_ohm": 890.0,
           "c_preamp_in_common_f": 2.5e-12, "c_preamp_in_differential_f": 8.3e-12}


def side_admittance(frequency, load, mode):
    omega = 2 * math.pi * frequency
    c_node, c_branch = load[f"c_if_{mode}_f"], load[f"c_preamp_in_{mode}_f"]
    branch = 1j * omega * c_branch / (1 + 1j * omega * load[f"r_preamp_in_{mode}_ohm"] * c_branch)
    return 1 / load["r_load_ohm"] + 1j * omega * c_node + branch


def write_if_sweeps(folder, load=IF_LOAD, differential_scale=None, common_scale=None):
    """The probe voltages of model_op.sp for a known IF network: 1 A into if_p and
    out of if_n, then 1 A into each."""
    z_differential = 2 / side_admittance(IF_FREQUENCIES, load, "differential")
    z_common = 1 / side_admittance(IF_FREQUENCIES, load, "common")
    if differential_scale is not None:
        z_differential = z_differential * differential_scale
    if common_scale is not None:
        z_common = z_common * common_scale
    for name, z in (("if_diff.dat", z_differential), ("if_common.dat", z_common)):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write("frequency z_re z_im\n")
            for f, value in zip(IF_FREQUENCIES, z):
                handle.write(f"{f:.8e} {value.real:.8e} {value.imag:.8e}\n")
    return str(folder)


def test_if_load_known_answer(tmp_path):
    fitted = model_params.if_load(model_params.read_if_sweeps(write_if_sweeps(tmp_path)))
    assert fitted == pytest.approx(IF_LOAD, rel=1e-3)


def test_if_load_keeps_each_mode_apart(tmp_path):
    # the two modes' branches exchanged
    load = dict(IF_LOAD, r_preamp_in_common_ohm=890.0, r_preamp_in_differential_ohm=3200.0,
                c_preamp_in_common_f=8.3e-12, c_preamp_in_differential_f=2.5e-12)
    fitted = model_params.if_load(model_params.read_if_sweeps(write_if_sweeps(tmp_path, load)))
    assert fitted == pytest.approx(load, rel=1e-3)


def test_if_load_that_no_branch_follows_fails_in_either_mode(tmp_path):
    # 10% more impedance at one frequency of one mode, then of the other
    bump = np.ones(len(IF_FREQUENCIES))
    bump[8] = 1.1
    write_if_sweeps(tmp_path, common_scale=bump)
    with pytest.raises(ModelError, match="common sweep"):
        model_params.if_load(model_params.read_if_sweeps(str(tmp_path)))
    write_if_sweeps(tmp_path, differential_scale=bump)
    with pytest.raises(ModelError, match="differential sweep"):
        model_params.if_load(model_params.read_if_sweeps(str(tmp_path)))


def test_if_load_refuses_a_dead_probe(tmp_path):
    write_if_sweeps(tmp_path, differential_scale=np.zeros(len(IF_FREQUENCIES)))
    with pytest.raises(ModelError, match="no voltage"):
        model_params.read_if_sweeps(str(tmp_path))


def test_missing_or_garbled_if_sweep_fails(tmp_path):
    write_if_sweeps(tmp_path)
    os.remove(tmp_path / "if_common.dat")
    with pytest.raises(model_params.measure.MeasureError, match="no record"):
        model_params.read_if_sweeps(str(tmp_path))
    write_if_sweeps(tmp_path)
    write(tmp_path / "if_diff.dat", "frequency z_re z_im\n1e6 345 -20\n2e6 344 x\n")
    with pytest.raises(model_params.measure.MeasureError, match="not a number"):
        model_params.read_if_sweeps(str(tmp_path))
    write(tmp_path / "if_diff.dat", "frequency z_re\n1e6 345\n2e6 344\n3e6 343\n4e6 342\n")
    with pytest.raises(ModelError, match="z_im"):
        model_params.read_if_sweeps(str(tmp_path))


def synthetic_raw():
    omega = 2 * math.pi * model_params.F_RF
    raw = {
        "op_v_da": 0.54, "op_v_db": 0.55, "op_idd": 4e-3, "idd_run": 5.2e-3,
        "node_a_im": omega * 0.3e-12, "node_b_im": omega * 0.25e-12,
        "balun_i_a": 0.9e-3, "balun_i_b": 0.8e-3,
        "balun_y_in_re": 0.02, "balun_y_in_im": omega * 0.8e-12,
        "balun_y_a_rf_re": -0.022, "balun_y_a_rf_im": 0.0,
        "balun_y_b_rf_re": 0.018 * math.cos(0.1), "balun_y_b_rf_im": -0.018 * math.sin(0.1),
        "balun_y_a_a_re": 2e-3, "balun_y_b_b_re": 3e-3,
        "balun_y_a_b_re": 0.0, "balun_y_a_b_im": 0.0, "balun_y_b_a_re": 0.0, "balun_y_b_a_im": 0.0,
        "dac_i_p_code0": 1e-6 + 1.5e-6, "dac_i_n_code0": 1e-6 + 63 * 3e-6,
        "dac_i_p_unsettled": 1e-6, "dac_i_n_unsettled": 1e-6 + 63.5 * 3e-6,
        "preamp_pole": 1.8e8, "decision_at": 47e-9, "small_low_at": 88e-9, "small_decision_at": 131e-9,
    }
    for bit in model_params.DAC_BITS:
        raw[f"dac_i_p_bit{bit}"] = raw["dac_i_p_code0"] + 2 ** bit * 3e-6
        raw[f"dac_i_n_bit{bit}"] = raw["dac_i_n_code0"] - 2 ** bit * 3e-6
        raw[f"dac_q_p_bit{bit}"] = 2 ** bit * 9e-15
        raw[f"dac_q_n_bit{bit}"] = -(2 ** bit) * 9e-15
    # p90 is 2 ps later than p0, p180 4 ps and p270 6 ps
    for number, pulse in enumerate(model_params.PULSES):
        shift = pulse / 90 * model_params.T_LO / 4 + 2e-12 * number
        for step, level in enumerate(model_params.PULSE_LEVELS):
            raw[f"p{pulse}_rise_{level}"] = model_params.P0_RISE_EDGE_S + shift + (30 + 10 * step) * 1e-12
            raw[f"p{pulse}_fall_{level}"] = model_params.P0_FALL_EDGE_S + shift + (90 - 10 * step) * 1e-12
    return raw


def synthetic_sweeps(folder):
    return model_params.read_if_sweeps(write_if_sweeps(folder))


def test_derived_parameters_known_answers(tmp_path):
    params = model_params.derive(synthetic_raw(), 1.2, synthetic_sweeps(tmp_path))
    assert params["gm_cg_s"] == pytest.approx(0.022)
    assert params["gm_cs_s"] == pytest.approx(0.018)
    # the CS current lags by 0.1 rad, the CG current not at all
    assert params["tau_cs_s"] == pytest.approx(0.1 / (2 * math.pi * model_params.F_RF))
    assert params["tau_cg_s"] == 0
    assert params["c_in_f"] == pytest.approx(0.8e-12)
    assert params["c_drain_da_f"] == pytest.approx(0.3e-12)
    assert params["r_load_ohm"] == pytest.approx(345, rel=1e-3)
    assert params["c_preamp_in_differential_f"] == pytest.approx(8.3e-12, rel=1e-3)
    assert params["dac_lsb_a"] == pytest.approx(3e-6)
    assert params["t_decision_s"] == pytest.approx(2e-9)
    assert params["tau_decision_s"] == pytest.approx(4e-9 / math.log(10))
    assert params["t_rise_10_p0_s"] == pytest.approx(30e-12)
    assert params["t_fall_95_p0_s"] == pytest.approx(50e-12)
    assert params["t_rise_10_p270_s"] == pytest.approx(36e-12)
    assert params["i_bit5_p_a"] == pytest.approx(96e-6)
    assert params["i_half_n_a"] == pytest.approx(1.5e-6)


# LARGE-SIGNAL LAWS
def write_sweep(path, names, columns):
    lines = [" ".join(names)]
    for row in zip(*columns):
        lines.append(" ".join(f"{value:.9e}" for value in row))
    return write(path, "\n".join(lines) + "\n")


X_OP = 0.19
NCS_OP = 0.58
G_CG = 0.025           # CG current per volt of x
G_CS = 0.02            # CS current per volt of gate
DRAIN_CG = 1.5e-3      # CG current per volt of da
DRAIN_CS = 1.2e-3
BLEED = (0.7e-3, 1.1e-3)


def cg_current(x, drain, raw):
    return np.maximum(0.0, 1.6e-3 + G_CG * (X_OP - x) + DRAIN_CG * (drain - raw["op_v_da"]))


def cs_current(gate, drain, raw):
    return np.maximum(0.0, 2.0e-3 + G_CS * (gate - NCS_OP) + DRAIN_CS * (drain - raw["op_v_db"]))


def write_cg_sweep(folder, raw, step, nsink, x):
    da = raw["op_v_da"] + step * model_params.LAW_DRAIN_STEP_V
    write_sweep(folder / f"law_cg_{step}.dat", ["v-sweep", "v(xbalun.x)", "balun_a"],
                [nsink, x, cg_current(x, da, raw) - BLEED[0]])


def law_folder(folder, raw, cs_scale=1.0):
    nsink = np.linspace(0.0, 1.2, 601)
    x = 0.55 - 0.45 * nsink           # x falls as the sink gate rises
    for step in model_params.LAW_STEPS:
        db = raw["op_v_db"] + step * model_params.LAW_DRAIN_STEP_V
        write_cg_sweep(folder, raw, step, nsink, x)
        gate = np.linspace(NCS_OP - 0.3, NCS_OP + 0.3, 301)
        write_sweep(folder / f"law_cs_{step}.dat", ["v-sweep", "v(ncs)", "balun_b"],
                    [gate, gate, cs_scale * cs_current(gate, db, raw) - BLEED[1]])
    for side, current in zip(("a", "b"), BLEED):
        drain = np.linspace(0.1, 1.2, 221)
        write_sweep(folder / f"law_bleed_{side}.dat", ["v-sweep", f"v(d{side})", f"bleed_{side}"],
                    [drain, drain, np.full_like(drain, current)])


def law_raw():
    raw = synthetic_raw()
    raw.update({"law_x_op": X_OP, "op_v_ncs": NCS_OP,
                "balun_i_a": 1.6e-3 - BLEED[0], "balun_i_b": 2.0e-3 - BLEED[1]})
    return raw


def test_balun_laws_known_answers(tmp_path):
    raw = law_raw()
    law_folder(tmp_path, raw)
    tables, bleeds, params = model_params.balun_laws(str(tmp_path), raw)
    # 22 mS from the pin against 25 mS per volt of x, 18 mS against 20 mS per volt of gate
    assert params["pin_to_x"] == pytest.approx(0.022 / G_CG, rel=1e-3)
    assert params["pin_to_cs_gate"] == pytest.approx(0.018 / G_CS, rel=1e-3)
    assert params["slope_cg_drain_s"] == pytest.approx(DRAIN_CG, rel=1e-3)
    assert params["slope_cs_drain_s"] == pytest.approx(DRAIN_CS, rel=1e-3)
    assert params["slope_bleed_a_s"] == pytest.approx(0.0, abs=1e-9)
    grid, rows = tables["cg"]
    centre = model_params.LAW_STEPS.index(0)
    # the table holds the device current, the bleed added back
    assert np.interp(X_OP, grid, rows[centre]) == pytest.approx(1.6e-3, rel=1e-6)
    # as far down as the sweep reaches x, and the whole span up
    assert grid[0] == pytest.approx(0.01) and grid[-1] == pytest.approx(X_OP + model_params.LAW_SPAN_V)


def test_balun_law_against_another_path_current_fails(tmp_path):
    raw = law_raw()
    law_folder(tmp_path, raw, cs_scale=1.2)
    with pytest.raises(ModelError, match="cs law gives a path current"):
        model_params.balun_laws(str(tmp_path), raw)


def test_balun_law_without_its_sweep_fails(tmp_path):
    raw = law_raw()
    law_folder(tmp_path, raw)
    os.remove(tmp_path / "law_cg_1.dat")
    with pytest.raises(Exception, match="no record"):
        model_params.balun_laws(str(tmp_path), raw)


def test_balun_law_on_a_short_sweep_fails(tmp_path):
    raw = law_raw()
    law_folder(tmp_path, raw)
    # x from 0.235 to 0.145 V, the CG on at both ends
    nsink = np.linspace(0.7, 0.9, 101)
    write_cg_sweep(tmp_path, raw, 0, nsink, 0.55 - 0.45 * nsink)
    with pytest.raises(ModelError, match="still on"):
        model_params.balun_laws(str(tmp_path), raw)


def test_balun_law_ending_where_the_cg_is_off_is_read(tmp_path):
    # the CG is off from x = 0.27 V at the highest drain level, and the sweep stops at 0.28 V
    raw = law_raw()
    law_folder(tmp_path, raw)
    nsink = np.linspace(0.0, 1.2, 601)
    for step in model_params.LAW_STEPS:
        write_cg_sweep(tmp_path, raw, step, nsink, 0.28 - 0.2 * nsink)
    tables, _, params = model_params.balun_laws(str(tmp_path), raw)
    assert tables["cg"][0][-1] == pytest.approx(0.28)
    assert params["pin_to_x"] == pytest.approx(0.022 / G_CG, rel=1e-3)


# SWITCH TABLE
K_SWITCH = 0.02
VT_SWITCH = 0.4
BODY = 0.12


def square_law(gate_source, drain_source):
    return K_SWITCH * np.maximum(0.0, gate_source - VT_SWITCH) ** 2 * (1 + 0.2 * drain_source)


def switch_raw(folder, vdd=1.2):
    raw = synthetic_raw()
    raw.update({"op_v_if_p": 0.95, "op_v_if_n": 0.95})
    gate = np.linspace(0.0, vdd, 241)
    for level in model_params.SWITCH_LEVELS:
        drain_source = level * model_params.SWITCH_DRAIN_STEP_V
        write_sweep(folder / f"law_switch_{level}.dat", ["v-sweep", "switch_a", "switch_b"],
                    [gate, square_law(gate - raw["op_v_da"], drain_source),
                     square_law(gate - raw["op_v_db"], drain_source)])
    for side, drain in (("a", "da"), ("b", "db")):
        source = raw[f"op_v_{drain}"]
        overdrive = vdd - source - VT_SWITCH
        raw[f"switch_i_{side}_full"] = float(square_law(vdd - source, 0.95 - source))
        raw[f"switch_i_{side}_raised"] = float(square_law(vdd - source - 0.05 * (1 + BODY), 0.95 - source - 0.05))
        raw[f"switch_g_source_{side}"] = 2 * K_SWITCH * overdrive * (1 + BODY)
    return raw


def test_switch_table_known_body_effect(tmp_path):
    raw = switch_raw(tmp_path)
    gate_source, tables, body = model_params.switch_tables(str(tmp_path), raw, 1.2)
    assert body["a"] == pytest.approx(BODY, abs=0.01)
    assert body["b"] == pytest.approx(BODY, abs=0.01)
    assert gate_source["a"][0] == pytest.approx(-raw["op_v_da"])
    assert tables["b"].shape == (len(model_params.SWITCH_LEVELS), 241)


def test_switch_table_against_another_operating_point_fails(tmp_path):
    raw = switch_raw(tmp_path)
    raw["switch_i_a_full"] *= 1.1
    with pytest.raises(ModelError, match="switch table gives"):
        model_params.switch_tables(str(tmp_path), raw, 1.2)


def test_switch_table_with_a_garbled_record_fails(tmp_path):
    raw = switch_raw(tmp_path)
    with open(tmp_path / "law_switch_3.dat", "a") as handle:
        handle.write("0.5 garbled 1e-3\n")
    with pytest.raises(Exception, match="not a number"):
        model_params.switch_tables(str(tmp_path), raw, 1.2)


# GATE CHARGE
def test_gate_charge_table_and_a_negative_capacitance(tmp_path):
    raw = {f"charge_c_{terminal}_{level}": 20e-15 + level * 1e-15
           for terminal in model_params.CHARGE_TERMINALS for level in model_params.CHARGE_LEVELS}
    step, table = model_params.gate_charge(raw, 1.2)
    assert step == pytest.approx(0.1)
    assert table["if_n"][12] == pytest.approx(32e-15)
    raw["charge_c_db_4"] = -1e-15
    with pytest.raises(ModelError, match="into db"):
        model_params.gate_charge(raw, 1.2)


# LATCH DECISION TIME
def decisions(large, small, low=88e-9):
    return {"decision_at": model_params.DECISION_EDGE_S + large, "small_low_at": low,
            "small_decision_at": model_params.SMALL_DECISION_EDGE_S + small}


def test_decision_law_known_answer():
    # 2.88 ns at 5 mV and 4.08 ns at 0.5 mV: 1.20 ns over a factor of 10
    assert model_params.decision_law(decisions(2.88e-9, 4.08e-9)) == pytest.approx((2.88e-9, 0.521e-9), rel=1e-3)


def test_decision_law_refuses_a_small_input_deciding_first():
    with pytest.raises(ModelError, match="do not grow"):
        model_params.decision_law(decisions(5.27e-9, 2.88e-9))


def test_decision_law_refuses_a_missing_low_decision():
    # comp stayed high through the -0.5 mV evaluation and fell only later
    with pytest.raises(ModelError, match="-0.5 mV"):
        model_params.decision_law(decisions(2.88e-9, 5.27e-9, low=126e-9))


def test_pulse_levels_out_of_order_fail(tmp_path):
    sweeps = synthetic_sweeps(tmp_path)
    raw = synthetic_raw()
    raw["p0_rise_90"] = raw["p0_rise_10"]
    with pytest.raises(ModelError, match="p0 levels"):
        model_params.derive(raw, 1.2, sweeps)
    raw = synthetic_raw()
    raw["p180_fall_10"] = raw["p180_fall_95"]
    with pytest.raises(ModelError, match="p180 levels"):
        model_params.derive(raw, 1.2, sweeps)


def test_each_pulse_is_timed_from_its_own_edge():
    raw = synthetic_raw()
    raw["p90_rise_95"] += 40e-12
    raw["p270_fall_10"] -= 7e-12
    timing = model_params.pulse_timing(raw)
    assert timing["t_rise_95_p90_s"] == pytest.approx((70 + 2 + 40) * 1e-12)
    assert timing["t_rise_95_p0_s"] == pytest.approx(70e-12)
    assert timing["t_fall_10_p270_s"] == pytest.approx((90 + 6 - 7) * 1e-12)
    assert timing["t_fall_10_p180_s"] == pytest.approx((90 + 4) * 1e-12)


def test_missing_pulse_crossing_fails():
    raw = synthetic_raw()
    del raw["p180_rise_80"]
    with pytest.raises(KeyError):
        model_params.pulse_timing(raw)


def test_each_dac_bit_reads_its_own_current():
    raw = synthetic_raw()
    # bit 4 runs 10 % strong on if_p, bit 2 5 % weak on if_n
    raw["dac_i_p_bit4"] = raw["dac_i_p_code0"] + 1.1 * 16 * 3e-6
    raw["dac_i_n_bit2"] = raw["dac_i_n_code0"] - 0.95 * 4 * 3e-6
    bits = model_params.dac_bits(raw)
    assert bits["i_bit4_p_a"] == pytest.approx(52.8e-6)
    assert bits["i_bit4_n_a"] == pytest.approx(48e-6)
    assert bits["i_bit2_n_a"] == pytest.approx(11.4e-6)
    assert bits["i_bit3_p_a"] == pytest.approx(24e-6)
    assert bits["i_half_p_a"] == pytest.approx(1.5e-6)


def test_each_dac_bit_reads_its_own_pre_emphasis_charge():
    raw = synthetic_raw()
    # bit 5 moves 10 % more into if_p than it takes from if_n
    raw["dac_q_p_bit5"] = 1.1 * 32 * 9e-15
    bits = model_params.dac_bits(raw)
    assert bits["q_pre_bit5_p_c"] == pytest.approx(316.8e-15)
    assert bits["q_pre_bit5_n_c"] == pytest.approx(-288e-15)
    assert bits["q_pre_bit0_p_c"] == pytest.approx(9e-15)
    raw = synthetic_raw()
    del raw["dac_q_n_bit2"]
    with pytest.raises(KeyError):
        model_params.dac_bits(raw)


def test_dac_bit_with_the_wrong_sign_fails():
    raw = synthetic_raw()
    raw["dac_i_p_bit1"] = raw["dac_i_p_code0"] - 6e-6
    with pytest.raises(ModelError, match="i_bit1_p_a"):
        model_params.dac_bits(raw)
    raw = synthetic_raw()
    del raw["dac_i_n_unsettled"]
    with pytest.raises(KeyError):
        model_params.dac_bits(raw)


def gain_record(path, t_end, f_rf, f_if, rf_amplitude=0.004, if_amplitude=0.018):
    time = np.arange(0.0, t_end + 0.5e-12, 2e-12)
    baseband = if_amplitude * np.cos(2 * math.pi * f_if * time + 0.3)
    ripple = 0.01 * np.sin(2 * math.pi * 2.4e9 * time)
    columns = {"time": time,
               "v(rf_in)": 0.2 + rf_amplitude * np.sin(2 * math.pi * f_rf * time),
               "v(if_p)": 0.9 + baseband / 2 + ripple,
               "v(if_n)": 0.9 - baseband / 2 + ripple}
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return str(path)


def test_conversion_gain_reads_the_5_mhz_if_over_200_ns(tmp_path):
    path = gain_record(tmp_path / "conv.dat", 240e-9, 2.405e9, 5e6)
    assert model_params.conv_gain_db(path) == pytest.approx(20 * math.log10(0.018 / 0.004), abs=0.01)
    path = gain_record(tmp_path / "half.dat", 240e-9, 2.405e9, 5e6, if_amplitude=0.009)
    assert model_params.conv_gain_db(path) == pytest.approx(20 * math.log10(0.009 / 0.004), abs=0.01)


def test_conversion_gain_of_a_short_record_fails(tmp_path):
    path = gain_record(tmp_path / "short.dat", 60e-9, 2.405e9, 5e6)
    with pytest.raises(model_params.measure.MeasureError, match="does not cover"):
        model_params.conv_gain_db(path)


def test_gain_error_is_a_magnitude():
    assert model_params.gain_error(14.0, 14.6) == pytest.approx(0.6)
    assert model_params.gain_error(14.6, 14.0) == pytest.approx(0.6)


def test_parameter_file_round_trip_and_garbled_line(tmp_path):
    path = str(tmp_path / "model_params.txt")
    model_params.write_params({"gm_cg_s": 0.0219, "r_load_ohm": 298.7}, path)
    assert model_params.read_params(path) == pytest.approx({"gm_cg_s": 0.0219, "r_load_ohm": 298.7})
    write(path, "gm_cg_s = 0.0219\nr_load_ohm 298.7\n")
    with pytest.raises(ModelError, match=":2:"):
        model_params.read_params(path)


# RECORDS
def values_csv(path, rows):
    text = "row,where,value,unit,netlist\n" + "".join(f"{row}\n" for row in rows)
    return write(path, text)


def test_mismatch_sigmas_from_values(tmp_path):
    path = values_csv(tmp_path / "values.csv", [
        "offset_before_trim,tt sample 1,3.0,mV,extracted",
        "offset_before_trim,tt sample 2,4.0,mV,extracted",
        'comparator_offset_sigma,"tt, sigma of 20 samples",0.18,mV,schematic',
        'comparator_offset_sigma,"fast_hot, sigma of 20 samples",0.22,mV,schematic',
    ])
    other = values_csv(tmp_path / "other.csv", [
        'comparator_offset_sigma,"slow_cold, sigma of 20 samples",0.2,mV,schematic',
    ])
    sigma_if, sigma_comp = model_records.mismatch_sigmas([path, other])
    assert sigma_if == pytest.approx(math.sqrt(12.5) * 1e-3)
    assert sigma_comp == pytest.approx({"tt": 0.18e-3, "slow_cold": 0.2e-3, "fast_hot": 0.22e-3})


def test_mismatch_sigmas_need_the_files_and_every_corner(tmp_path):
    with pytest.raises(ModelError, match="no "):
        model_records.mismatch_sigmas([str(tmp_path / "values.csv")])
    path = values_csv(tmp_path / "values.csv", [
        "offset_before_trim,tt sample 1,3.0,mV,extracted",
        "offset_before_trim,tt sample 2,4.0,mV,extracted",
        'comparator_offset_sigma,"tt, sigma of 20 samples",0.18,mV,schematic',
    ])
    with pytest.raises(ModelError, match="slow_cold, fast_hot"):
        model_records.mismatch_sigmas([path])
    garbled = values_csv(tmp_path / "garbled.csv", [
        'comparator_offset_sigma,"nokit, sigma of 20 samples",0.18,mV,schematic',
    ])
    with pytest.raises(ModelError, match="unreadable"):
        model_records.mismatch_sigmas([garbled])


def test_trimmed_range_and_gaps():
    rows = [[offset * 1e-3, 0.0, 0.0, residual * 1e-3, 0, 1]
            for offset, residual in ((-3, 9), (-2, 1), (-1, 6), (0, 0.5), (1, -2), (2, 7))]
    low, high, whole = model_records.trimmed_range(rows, 5e-3)
    assert (low, high) == pytest.approx((-2e-3, 1e-3))
    assert not whole
    rows[2][3] = 4e-3
    assert model_records.trimmed_range(rows, 5e-3)[2]


def test_trim_results_with_a_short_file_fail(tmp_path):
    path = write(tmp_path / "results.txt",
                 "if_offset_v comp_offset_v offset_before_v offset_after_v code done\n"
                 "1e-3 0 1.4e-3 -2e-4 31 1\n")
    assert model_records.read_trim_results(path, 1)[0][4] == 31
    with pytest.raises(ModelError, match="1 results for 2"):
        model_records.read_trim_results(path, 2)


# THE MODEL IN ICARUS
MODEL_CHECK = r"""
`timescale 1ns / 1fs
module check;
  real vdd = 1.2, rf_in = 0.0, if_p, if_n, idd, i_in_excess;
  logic lo_0 = 1'b1, lo_90 = 1'b0, lo_180 = 1'b0, lo_270 = 1'b1, trim_clk = 1'b1;
  logic c5 = 1'b0, c4 = 1'b0, c3 = 1'b0, c2 = 1'b0, c1 = 1'b0, c0 = 1'b0, settle = 1'b1;
  logic comp;
  // equal switch paths, so the held LO state p0 leaves no offset of its own
  spire_mix_rnm #(.i_switch_da_a(0.9e-3), .i_switch_db_a(0.9e-3), .r_load_ohm(300.0),
                  .dac_lsb_a(3.1e-6)) dut (.*);
  // bit 3 only, 30 uA to if_p against 20 uA to if_n
  logic b3 = 1'b0;
  real bit3_p, bit3_n;
  spire_mix_rnm #(.i_switch_da_a(0.9e-3), .i_switch_db_a(0.9e-3), .r_load_ohm(300.0),
                  .i_bit3_p_a(30e-6), .i_bit3_n_a(20e-6), .i_bit0_p_a(0.0), .i_bit0_n_a(0.0),
                  .i_bit1_p_a(0.0), .i_bit1_n_a(0.0), .i_bit2_p_a(0.0), .i_bit2_n_a(0.0),
                  .i_bit4_p_a(0.0), .i_bit4_n_a(0.0), .i_bit5_p_a(0.0), .i_bit5_n_a(0.0),
                  .i_half_p_a(0.0), .i_half_n_a(0.0))
    bit3 (.vdd(vdd), .rf_in(rf_in), .lo_0(lo_0), .lo_90(lo_90), .lo_180(lo_180), .lo_270(lo_270),
          .trim_clk(trim_clk), .c5(1'b0), .c4(1'b0), .c3(b3), .c2(1'b0), .c1(1'b0), .c0(1'b0),
          .settle(1'b1), .comp(), .if_p(bit3_p), .if_n(bit3_n), .idd());
  // bit 3's pre-emphasis only, 5 fC into if_p and out of if_n, on 1 pF
  logic b3_pre = 1'b0;
  real pre3_p, pre3_n;
  spire_mix_rnm #(.i_switch_da_a(0.9e-3), .i_switch_db_a(0.9e-3), .r_load_ohm(300.0),
                  .c_if_differential_f(1e-12),
                  .i_bit0_p_a(0.0), .i_bit0_n_a(0.0), .i_bit1_p_a(0.0), .i_bit1_n_a(0.0),
                  .i_bit2_p_a(0.0), .i_bit2_n_a(0.0), .i_bit3_p_a(0.0), .i_bit3_n_a(0.0),
                  .i_bit4_p_a(0.0), .i_bit4_n_a(0.0), .i_bit5_p_a(0.0), .i_bit5_n_a(0.0),
                  .i_half_p_a(0.0), .i_half_n_a(0.0),
                  .q_pre_bit0_p_c(0.0), .q_pre_bit0_n_c(0.0), .q_pre_bit1_p_c(0.0), .q_pre_bit1_n_c(0.0),
                  .q_pre_bit2_p_c(0.0), .q_pre_bit2_n_c(0.0), .q_pre_bit3_p_c(5e-15), .q_pre_bit3_n_c(-5e-15),
                  .q_pre_bit4_p_c(0.0), .q_pre_bit4_n_c(0.0), .q_pre_bit5_p_c(0.0), .q_pre_bit5_n_c(0.0))
    pre3 (.vdd(vdd), .rf_in(rf_in), .lo_0(lo_0), .lo_90(lo_90), .lo_180(lo_180), .lo_270(lo_270),
          .trim_clk(trim_clk), .c5(1'b0), .c4(1'b0), .c3(b3_pre), .c2(1'b0), .c1(1'b0), .c0(1'b0),
          .settle(1'b1), .comp(), .if_p(pre3_p), .if_n(pre3_n), .idd());
  task automatic decide(input real offset, input real comparator);
    dut.if_offset_v = offset;
    dut.comp_offset_v = comparator;
    #20 trim_clk = 1'b0;
    #5 $display("comp %0.1f %0.1f = %b", offset * 1e3, comparator * 1e3, comp);
    trim_clk = 1'b1;
  endtask
  initial begin
    #20 $display("bit3_low = %.6e", bit3_p - bit3_n);
    $display("pre3_before = %.6e", pre3_p - pre3_n);
    b3_pre = 1'b1;
    #0.005 $display("pre3_step = %.6e", pre3_p - pre3_n);
    #0.295 $display("pre3_tau = %.6e", pre3_p - pre3_n);
    b3 = 1'b1;
    #20 $display("bit3_high = %.6e", bit3_p - bit3_n);
    #0 $display("diff0 = %.6e", if_p - if_n);
    {c5, c4, c3, c2, c1, c0} = 6'b111111;
    #20 $display("diff63 = %.6e", if_p - if_n);
    {c5, c4, c3, c2, c1, c0} = 6'b100000;
    settle = 1'b0;
    decide(5e-3, 0.0);
    decide(-5e-3, 0.0);
    decide(-5e-3, 10e-3);
    $finish;
  end
endmodule
"""


@pytest.fixture(scope="module")
def model_run(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on the path")
    folder = tmp_path_factory.mktemp("model")
    source = write(folder / "check.sv", MODEL_CHECK)
    binary = str(folder / "check.vvp")
    subprocess.run(["iverilog", "-g2012", "-s", "check", "-o", binary,
                    os.path.join(ROOT, "model", "spire_mix_rnm.sv"), source], check=True)
    output = subprocess.run(["vvp", "-n", binary], check=True, capture_output=True, text=True, cwd=ROOT).stdout
    return dict(line.rsplit(" = ", 1) for line in output.splitlines() if " = " in line)


def test_model_dac_steers_high_bits_to_if_p(model_run):
    # 300 ohm and 3.1 uA a unit, half cell settled: code 0 leaves 63 units on
    # if_n against half a unit on if_p, code 63 puts 63.5 units on if_p
    lsb = 300 * 3.1e-6
    assert float(model_run["diff0"]) == pytest.approx(-62.5 * lsb, rel=0.03)
    assert float(model_run["diff63"]) == pytest.approx(63.5 * lsb, rel=0.03)


def test_model_dac_bit_drives_its_own_current_to_each_side(model_run):
    # bit 3 low lifts if_n by 20 uA into 300 ohm, high lifts if_p by 30 uA
    assert float(model_run["bit3_low"]) == pytest.approx(-300 * 20e-6, rel=0.03)
    assert float(model_run["bit3_high"]) == pytest.approx(300 * 30e-6, rel=0.03)


def test_model_pre_emphasis_steps_the_if_at_once(model_run):
    # 10 fC of difference on 1 pF of differential capacitance is 10 mV at
    # once, which decays with one load and that capacitance, 0.3 ns
    before = float(model_run["pre3_before"])
    assert float(model_run["pre3_step"]) - before == pytest.approx(10e-3, rel=0.03)
    assert float(model_run["pre3_tau"]) - before == pytest.approx(10e-3 * math.exp(-1.0), rel=0.05)


def test_model_comparator_follows_offsets(model_run):
    assert model_run["comp 5.0 0.0"] == "1"
    assert model_run["comp -5.0 0.0"] == "0"
    assert model_run["comp -5.0 10.0"] == "1"
