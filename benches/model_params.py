#!/usr/bin/env python3

import cmath
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

F_RF = measure.SHORT_F_RF
F_IF = measure.SHORT_F_IF
F_LO = 1.2e9
T_LO = 1.0 / F_LO

# LO edges that start and end the p0 pulse of cycle 40 in model_mix.sp; each
# later pulse comes a quarter cycle after the one before
P0_RISE_EDGE_S = (40 + 7 / 8) * T_LO
P0_FALL_EDGE_S = (41 + 1 / 8) * T_LO
PULSES = (0, 90, 180, 270)
DAC_BITS = range(6)

# falling clock edges of model_comparator.sp that decide on +5 mV and +50 uV,
# and their input levels; the -50 uV decision comes one period before the second
DECISION_EDGE_S = 45e-9
SMALL_DECISION_EDGE_S = 125e-9
DECISION_PERIOD_S = 40e-9
DECISION_LEVEL_V = 5e-3
SMALL_DECISION_LEVEL_V = 50e-6

PULSE_LEVELS = (10, 50, 80, 90, 95)

FIGURES = {
    "model_op.log": ["op_v_da", "op_v_db", "op_v_if_p", "op_v_if_n", "op_idd",
                     "node_a_re", "node_a_im", "node_b_re", "node_b_im",
                     "if_z_diff_re", "if_z_diff_im", "if_z_common_re", "if_z_common_im"],
    "model_mix.log": ["idd_run"]
                     + [f"p{pulse}_{edge}_{level}" for pulse in PULSES
                        for edge in ("rise", "fall") for level in PULSE_LEVELS],
    "model_balun.log": ["balun_i_a", "balun_i_b", "balun_y_in_re", "balun_y_in_im",
                        "balun_y_a_rf_re", "balun_y_a_rf_im", "balun_y_b_rf_re", "balun_y_b_rf_im",
                        "balun_y_a_a_re", "balun_y_a_a_im", "balun_y_b_b_re", "balun_y_b_b_im",
                        "balun_y_a_b_re", "balun_y_a_b_im", "balun_y_b_a_re", "balun_y_b_a_im"],
    "model_quad.log": ["switch_i_a_full", "switch_i_b_full", "switch_i_a_lower", "switch_i_b_lower",
                       "switch_i_a_lowest", "switch_i_b_lowest", "switch_i_a_raised", "switch_i_b_raised",
                       "switch_g_source_a", "switch_g_source_b", "gate_c_on", "gate_c_off"],
    "model_dac.log": ["dac_i_p_code0", "dac_i_n_code0", "dac_i_p_unsettled", "dac_i_n_unsettled"]
                     + [f"dac_i_{side}_bit{bit}" for bit in DAC_BITS for side in ("p", "n")],
    "model_comparator.log": ["preamp_pole", "preamp_gain", "decision_at", "small_low_at", "small_decision_at"],
}

GATE_STEP_V = 0.1             # gate steps of model_quad.sp
SOURCE_STEP_V = 0.05          # source step of model_quad.sp
SOURCE_G_TOLERANCE = 0.1      # fitted gm + gmb against the small-signal source conductance

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class ModelError(Exception):
    pass


# LOG READING
def read_figures(path, names):
    """Values printed as 'name = value' by echo or meas; every name must be there."""
    if not os.path.isfile(path):
        raise ModelError(f"no log {path}")
    found = {}
    with open(path) as handle:
        for line in handle:
            if re.match(r"^\s*Error\b", line) or "failed" in line.lower():
                raise ModelError(f"{path}: {line.strip()}")
            match = LINE.match(line)
            if match and match.group(1) in names:
                text = match.group(2)
                if not re.fullmatch(NUMBER, text):
                    raise ModelError(f"{path}: {match.group(1)} is not a number: {text}")
                value = float(text)
                if not math.isfinite(value):
                    raise ModelError(f"{path}: {match.group(1)} is not finite")
                found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{path}: no value for {', '.join(missing)}")
    return found


def read_all(folder):
    raw = {}
    for log, names in FIGURES.items():
        raw.update(read_figures(os.path.join(folder, log), names))
    return raw


# PARAMETERS FROM THE BLOCK FIGURES
def switch_law(full, lower, lowest, raised, gate_step, source_step):
    """k, alpha, overdrive and gmb/gm of I = k (vgs - vth)^alpha.

    full, lower and lowest are the currents with the gate at full and one and
    two gate steps down, raised with the source one source step up at full gate.
    """
    if not 0 < lowest < lower < full or not 0 < raised < full:
        raise ModelError(f"switch currents {full}, {lower}, {lowest} and {raised} A do not follow vgs")

    # I^(1/alpha) is linear in vgs, so its second difference over the equal steps is zero
    def curvature(power):
        return full ** power - 2 * lower ** power + lowest ** power

    low, high = 1 / 8, 1.0
    if not curvature(low) < 0 < curvature(high):
        raise ModelError(f"switch currents {full}, {lower} and {lowest} A fit no power law")
    for _ in range(100):
        middle = (low + high) / 2
        if curvature(middle) < 0:
            low = middle
        else:
            high = middle
    power = (low + high) / 2
    slope = (full ** power - lower ** power) / gate_step
    overdrive = full ** power / slope
    body = (overdrive - raised ** power / slope) / source_step - 1
    return slope ** (1 / power), 1 / power, overdrive, body


def check_source_conductance(current, alpha, overdrive, body, measured, name):
    fitted = alpha * current / overdrive * (1 + body)
    if abs(fitted / measured - 1) > SOURCE_G_TOLERANCE:
        raise ModelError(f"{name} switch law gives gm + gmb {fitted:.4e} S, "
                         f"small-signal source conductance is {measured:.4e} S")


def if_load(raw):
    """R and the per-side common and differential capacitance of the IF nodes.

    The differential probe drives 1 A into if_p and out of if_n, the common one
    1 A into each.
    """
    omega_if = 2 * math.pi * F_IF
    z_diff = complex(raw["if_z_diff_re"], raw["if_z_diff_im"])
    z_common = complex(raw["if_z_common_re"], raw["if_z_common_im"])
    if z_diff == 0 or z_common == 0:
        raise ModelError("IF probe reads no voltage")
    y_diff = 2 / z_diff
    y_common = 1 / z_common
    if y_diff.real <= 0:
        raise ModelError("IF load conductance is not positive")
    return 1 / y_diff.real, y_common.imag / omega_if, y_diff.imag / omega_if


def pulse_timing(raw):
    """Delay of each pulse's crossings after the LO edge that sets it."""
    timing = {}
    for pulse in PULSES:
        shift = pulse / 90 * T_LO / 4
        for level in PULSE_LEVELS:
            timing[f"t_rise_{level}_p{pulse}_s"] = raw[f"p{pulse}_rise_{level}"] - P0_RISE_EDGE_S - shift
        for level in reversed(PULSE_LEVELS):
            timing[f"t_fall_{level}_p{pulse}_s"] = raw[f"p{pulse}_fall_{level}"] - P0_FALL_EDGE_S - shift
    return timing


def dac_bits(raw):
    """Each bit's own current to if_p when set and to if_n when clear, and the half cell's.

    The bits are set one at a time from code 0 with the half cell on if_p, and
    the last point moves the half cell to if_n.
    """
    currents = {}
    for bit in DAC_BITS:
        currents[f"i_bit{bit}_p_a"] = raw[f"dac_i_p_bit{bit}"] - raw["dac_i_p_code0"]
        currents[f"i_bit{bit}_n_a"] = raw["dac_i_n_code0"] - raw[f"dac_i_n_bit{bit}"]
    currents["i_half_p_a"] = raw["dac_i_p_code0"] - raw["dac_i_p_unsettled"]
    currents["i_half_n_a"] = raw["dac_i_n_unsettled"] - raw["dac_i_n_code0"]
    weak = [name for name, value in currents.items() if not value > 0]
    if weak:
        raise ModelError(f"DAC cells that steer no current: {', '.join(weak)}")
    return currents


def decision_law(raw):
    """Latch decision time at 5 mV and its growth per factor of e below it."""
    if not SMALL_DECISION_EDGE_S - DECISION_PERIOD_S < raw["small_low_at"] < SMALL_DECISION_EDGE_S:
        raise ModelError(f"comp fell at {raw['small_low_at']:.4e} s, not on the -50 uV decision before "
                         f"{SMALL_DECISION_EDGE_S:.0e} s")
    large = raw["decision_at"] - DECISION_EDGE_S
    small = raw["small_decision_at"] - SMALL_DECISION_EDGE_S
    if not 0 < large < small:
        raise ModelError(f"decision times of {large:.4e} s at 5 mV and {small:.4e} s at 50 uV "
                         "do not grow as the input falls")
    return large, (small - large) / math.log(DECISION_LEVEL_V / SMALL_DECISION_LEVEL_V)


def derive(raw, vdd):
    omega = 2 * math.pi * F_RF
    y_cg = complex(raw["balun_y_a_rf_re"], raw["balun_y_a_rf_im"])
    y_cs = complex(raw["balun_y_b_rf_re"], raw["balun_y_b_rf_im"])

    # the CG drain current falls with the pin, so its delay is read from -y
    tau_cg = -cmath.phase(-y_cg) / omega
    tau_cs = -cmath.phase(y_cs) / omega
    common = min(tau_cg, tau_cs)

    laws = {}
    for drain, side in (("da", "a"), ("db", "b")):
        laws[drain] = switch_law(raw[f"switch_i_{side}_full"], raw[f"switch_i_{side}_lower"],
                                 raw[f"switch_i_{side}_lowest"], raw[f"switch_i_{side}_raised"],
                                 GATE_STEP_V, SOURCE_STEP_V)
        _, alpha, overdrive, body = laws[drain]
        check_source_conductance(raw[f"switch_i_{side}_full"], alpha, overdrive, body,
                                 raw[f"switch_g_source_{side}"], drain)
    k_da, alpha_da, overdrive_da, body_da = laws["da"]
    k_db, alpha_db, overdrive_db, body_db = laws["db"]

    r_load, c_common, c_differential = if_load(raw)
    bits = dac_bits(raw)
    t_decision, tau_decision = decision_law(raw)

    params = {
        "g_in_s": raw["balun_y_in_re"],
        "c_in_f": raw["balun_y_in_im"] / omega,
        "gm_cg_s": abs(y_cg),
        "gm_cs_s": abs(y_cs),
        "tau_cg_s": tau_cg - common,
        "tau_cs_s": tau_cs - common,
        "g_drain_da_s": raw["balun_y_a_a_re"],
        "g_drain_db_s": raw["balun_y_b_b_re"],
        "c_drain_da_f": raw["node_a_im"] / omega,
        "c_drain_db_f": raw["node_b_im"] / omega,
        "i_switch_da_a": raw["balun_i_a"],
        "i_switch_db_a": raw["balun_i_b"],
        "g_cross_ab_s": raw["balun_y_a_b_re"],
        "c_cross_ab_f": raw["balun_y_a_b_im"] / omega,
        "g_cross_ba_s": raw["balun_y_b_a_re"],
        "c_cross_ba_f": raw["balun_y_b_a_im"] / omega,
    }
    params.update(pulse_timing(raw))
    params.update({
        "c_pulse_f": (raw["idd_run"] - raw["op_idd"]) / (4 * vdd * F_LO),
        "k_switch_da": k_da,
        "k_switch_db": k_db,
        "alpha_switch_da": alpha_da,
        "alpha_switch_db": alpha_db,
        "v_th_switch_da_v": vdd - raw["op_v_da"] - overdrive_da,
        "v_th_switch_db_v": vdd - raw["op_v_db"] - overdrive_db,
        "gmb_per_gm_da": body_da,
        "gmb_per_gm_db": body_db,
        "c_gate_on_f": raw["gate_c_on"],
        "c_gate_off_f": raw["gate_c_off"],
        "r_load_ohm": r_load,
        "c_if_common_f": c_common,
        "c_if_differential_f": c_differential,
        "dac_lsb_a": sum(bits[f"i_bit{bit}_p_a"] for bit in DAC_BITS) / 63,
        "f_preamp_hz": raw["preamp_pole"],
        "t_decision_s": t_decision,
        "tau_decision_s": tau_decision,
        "i_static_a": raw["op_idd"],
    })
    params.update(bits)
    check(params)
    return params


def check(params):
    positive = [name for name, value in params.items()
                if not name.startswith(("tau_", "g_cross", "c_cross")) and not value > 0]
    if positive:
        raise ModelError(f"not positive: {', '.join(positive)}")
    for pulse in PULSES:
        rises = [params[f"t_rise_{level}_p{pulse}_s"] for level in PULSE_LEVELS]
        falls = [params[f"t_fall_{level}_p{pulse}_s"] for level in reversed(PULSE_LEVELS)]
        if any(b <= a for a, b in zip(rises, rises[1:])) or any(b <= a for a, b in zip(falls, falls[1:])):
            raise ModelError(f"p{pulse} levels are not crossed in order")


# PARAMETER FILES
def write_params(params, path):
    with open(path, "w") as handle:
        for name, value in params.items():
            handle.write(f"{name} = {value:.6e}\n")


def read_params(path):
    if not os.path.isfile(path):
        raise ModelError(f"no parameter file {path}")
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            match = re.fullmatch(rf"\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*", line)
            if not match:
                raise ModelError(f"{path}:{number}: not 'name = number'")
            params[match.group(1)] = float(match.group(2))
    if not params:
        raise ModelError(f"{path}: no parameters")
    return params


def write_defparams(params, path, instance="dut", extra=None):
    values = dict(params)
    values.update(extra or {})
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"defparam {instance}.{name} = {value:.9e};\n")


def write_op_include(raw, path):
    with open(path, "w") as handle:
        for name in ("op_v_da", "op_v_db", "op_v_if_p", "op_v_if_n"):
            handle.write(f".param {name}={raw[name]:.9g}\n")


# GAIN
def short_gain_db(path):
    return measure.short_gain_db(measure.read_wrdata(path))


def gain_error(model_gain, transistor_gain):
    return abs(model_gain - transistor_gain)


# ENTRY POINTS
def main(argv):
    if len(argv) < 3:
        raise ModelError("usage: model_params.py op|params|report FOLDER")
    command, folder = argv[1], argv[2]
    if command == "op":
        raw = read_figures(os.path.join(folder, "model_op.log"), FIGURES["model_op.log"])
        write_op_include(raw, os.path.join(folder, "model_op.inc"))
    elif command == "params":
        vdd = float(os.environ["SIGNOFF_VDD"])
        params = derive(read_all(folder), vdd)
        write_params(params, os.path.join(folder, "model_params.txt"))
        write_defparams(params, os.path.join(folder, "model_params.svh"),
                        extra={"t_step_s": 1e-12})
    elif command == "report":
        params = read_params(os.path.join(folder, "model_params.txt"))
        model = short_gain_db(os.path.join(folder, "model.dat"))
        transistor = short_gain_db(os.path.join(folder, "mix.dat"))
        print(f"gain_error_db = {gain_error(model, transistor):.3f}")
        print(f"model_gain_db = {model:.3f}")
        print(f"transistor_gain_db = {transistor:.3f}")
        for name, value in params.items():
            print(f"{name} = {value:.4e}")
    else:
        raise ModelError(f"unknown command {command}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ModelError, measure.MeasureError, KeyError) as error:
        print(f"model_params.py: {error}", file=sys.stderr)
        sys.exit(1)
