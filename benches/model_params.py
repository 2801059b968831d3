#!/usr/bin/env python3

import cmath
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

F_RF = measure.SHORT_F_RF
F_LO = 1.2e9
T_LO = 1.0 / F_LO

# LO edges that start and end the p0 pulse of cycle 40 in model_mix.sp; each
# later pulse comes a quarter cycle after the one before
P0_RISE_EDGE_S = (40 + 7 / 8) * T_LO
P0_FALL_EDGE_S = (41 + 1 / 8) * T_LO
PULSES = (0, 90, 180, 270)
DAC_BITS = range(6)

# falling clock edges of model_comparator.sp that decide on +5 mV and +0.5 mV,
# and their input levels; the -0.5 mV decision comes one period before the second
DECISION_EDGE_S = 45e-9
SMALL_DECISION_EDGE_S = 125e-9
DECISION_PERIOD_S = 40e-9
DECISION_LEVEL_V = 5e-3
SMALL_DECISION_LEVEL_V = 0.5e-3

PULSE_LEVELS = (10, 50, 80, 90, 95)

# gate levels of the charge table, twelfths of vdd, and the terminals of the two
# p0 switches that take the charge
CHARGE_LEVELS = range(13)
CHARGE_TERMINALS = ("da", "db", "if_p", "if_n")

# drain levels of the balun laws in model_law.sp, five steps of 50 mV each side of the
# operating point, and the grid the model reads them on
LAW_STEPS = tuple(range(-5, 6))
LAW_DRAIN_STEP_V = 0.05
LAW_GRID_STEP_V = 0.005
LAW_SPAN_V = 0.2              # widest table each side of the operating point
LAW_SPAN_MIN_V = 0.12         # narrowest: past the pin swing at P1dB
LAW_OFF_SHARE = 0.01          # a device this far below its operating current is off
LAW_CURRENT_TOLERANCE = 0.03  # the laws against the balun bench's path currents
TABLE_FILE = "model_tables.txt"

# drain levels of the switch table in model_quad.sp, above the source
SWITCH_LEVELS = range(1, 17)
SWITCH_DRAIN_STEP_V = 0.05
SWITCH_CURRENT_TOLERANCE = 0.02   # the table against the switch's own operating point

FIGURES = {
    "model_op.log": ["op_v_da", "op_v_db", "op_v_if_p", "op_v_if_n", "op_idd",
                     "op_v_ncg", "op_v_nsink", "op_v_ncs", "op_v_pbleed",
                     "node_a_re", "node_a_im", "node_b_re", "node_b_im"],
    "model_mix.log": ["idd_run"]
                     + [f"p{pulse}_{edge}_{level}" for pulse in PULSES
                        for edge in ("rise", "fall") for level in PULSE_LEVELS],
    "model_balun.log": ["balun_i_a", "balun_i_b", "balun_y_in_re", "balun_y_in_im",
                        "balun_y_a_rf_re", "balun_y_a_rf_im", "balun_y_b_rf_re", "balun_y_b_rf_im",
                        "balun_y_a_a_re", "balun_y_a_a_im", "balun_y_b_b_re", "balun_y_b_b_im",
                        "balun_y_a_b_re", "balun_y_a_b_im", "balun_y_b_a_re", "balun_y_b_a_im"],
    "model_quad.log": ["switch_i_a_full", "switch_i_b_full", "switch_i_a_raised", "switch_i_b_raised",
                       "switch_g_source_a", "switch_g_source_b"]
                      + [f"charge_c_{terminal}_{level}" for terminal in CHARGE_TERMINALS
                         for level in CHARGE_LEVELS],
    "model_law.log": ["law_x_op"],
    "model_dac.log": ["dac_i_p_code0", "dac_i_n_code0", "dac_i_p_unsettled", "dac_i_n_unsettled"]
                     + [f"dac_i_{side}_bit{bit}" for bit in DAC_BITS for side in ("p", "n")]
                     + [f"dac_q_{side}_bit{bit}" for bit in DAC_BITS for side in ("p", "n")],
    "model_comparator.log": ["preamp_pole", "preamp_gain", "decision_at", "small_low_at", "small_decision_at"],
}

# IF sweeps of model_op.sp, and the fit of the IF nodes to them: the preamp
# branch's time constant is searched over this range, and the fitted
# admittance must hold each swept point of both modes within the tolerance
IF_SWEEPS = {"differential": "if_diff.dat", "common": "if_common.dat"}
IF_TAU_RANGE_S = (0.1e-9, 300e-9)
IF_TAU_POINTS = 400
IF_FIT_TOLERANCE = 0.03

SOURCE_STEP_V = 0.05          # source step of model_quad.sp
SOURCE_G_TOLERANCE = 0.1      # the switch table's gm + gmb + gds against the small-signal source conductance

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
def read_if_sweeps(folder):
    """Frequency and per-side admittance of the IF nodes in each mode.

    The differential probe drives 1 A into if_p and out of if_n, the common one
    1 A into each.
    """
    sweeps = {}
    for mode, name in IF_SWEEPS.items():
        data = measure.read_wrdata(os.path.join(folder, name))
        if set(data) != {"frequency", "z_re", "z_im"}:
            raise ModelError(f"{name}: expected frequency, z_re and z_im, found {', '.join(data)}")
        if len(data["frequency"]) < 4:
            raise ModelError(f"{name}: fewer than four frequencies")
        z = data["z_re"] + 1j * data["z_im"]
        if np.any(z == 0):
            raise ModelError(f"{name}: IF probe reads no voltage")
        sweeps[mode] = (data["frequency"], (2 if mode == "differential" else 1) / z)
    if not np.array_equal(sweeps["differential"][0], sweeps["common"][0]):
        raise ModelError("the IF sweeps of the two modes are not at the same frequencies")
    return sweeps


def branch_admittance(omega, c_branch, tau):
    """Series R-C branch of capacitance c_branch and time constant tau."""
    return 1j * omega * c_branch / (1 + 1j * omega * tau)


def fit_at(omega, y, tau, conductance=None):
    """Least squares of G + jwC + the branch at one time constant, weighted by 1/|y|.

    With the conductance given, only C and the branch's capacitance are free.
    Returns (G, C, C_branch) and the residual.
    """
    columns = [1j * omega, branch_admittance(omega, 1.0, tau)]
    target = y
    if conductance is None:
        columns.insert(0, np.ones_like(omega))
    else:
        target = y - conductance
    weight = 1 / np.abs(y)
    matrix = np.column_stack(columns) * weight[:, None]
    stacked = np.vstack([matrix.real, matrix.imag])
    target = np.concatenate([(target * weight).real, (target * weight).imag])
    values, *_ = np.linalg.lstsq(stacked, target, rcond=None)
    residual = float(np.sum((stacked @ values - target) ** 2))
    if conductance is not None:
        values = np.concatenate(([conductance], values))
    return tuple(float(value) for value in values), residual


def fit_branch(omega, y, conductance=None):
    """Time constant of the best fit, on a log grid and then by golden section."""
    grid = np.geomspace(*IF_TAU_RANGE_S, IF_TAU_POINTS)
    residuals = [fit_at(omega, y, tau, conductance)[1] for tau in grid]
    best = int(np.argmin(residuals))
    if best in (0, len(grid) - 1):
        raise ModelError(f"the IF fit's branch time constant lies at the end of its range, {grid[best]:.3e} s")
    low, high = math.log(grid[best - 1]), math.log(grid[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        a = high - ratio * (high - low)
        b = low + ratio * (high - low)
        if fit_at(omega, y, math.exp(a), conductance)[1] < fit_at(omega, y, math.exp(b), conductance)[1]:
            high = b
        else:
            low = a
    tau = math.exp((low + high) / 2)
    return fit_at(omega, y, tau, conductance)[0], tau


def if_load(sweeps):
    """IF nodes as the load conductance, a capacitance and the preamp's input
    branch (its resistor into its pair's gate capacitance) on each side, for a
    differential and a common swing.

    The differential sweep gives the conductance and the differential branch.
    The common sweep, with that conductance, gives the common branch: the
    pair's sources follow its gates there, so the gate capacitance is reached
    through the tail node, and the branch's resistance is not the input
    resistor alone.
    """
    frequency, y_differential = sweeps["differential"]
    _, y_common = sweeps["common"]
    omega = 2 * math.pi * frequency
    fitted = {}
    conductance = None
    for mode, y in (("differential", y_differential), ("common", y_common)):
        (conductance, c_node, c_branch), tau = fit_branch(omega, y, conductance)
        if not conductance > 0 or not c_branch > 0:
            raise ModelError(f"IF fit of the {mode} sweep gives a conductance of {conductance:.4e} S "
                             f"and a branch of {c_branch:.4e} F")
        model = conductance + 1j * omega * c_node + branch_admittance(omega, c_branch, tau)
        error = np.abs(model / y - 1)
        worst = int(np.argmax(error))
        if error[worst] > IF_FIT_TOLERANCE:
            raise ModelError(f"the fitted IF admittance misses the {mode} sweep by {100 * error[worst]:.1f}% "
                             f"at {frequency[worst]:.4e} Hz")
        fitted[f"c_if_{mode}_f"] = c_node
        fitted[f"r_preamp_in_{mode}_ohm"] = tau / c_branch
        fitted[f"c_preamp_in_{mode}_f"] = c_branch
    fitted["r_load_ohm"] = 1 / conductance
    return fitted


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
    """Each bit's own current to if_p when set and to if_n when clear, the half cell's,
    and the charge each bit's pre-emphasis moves into each pin as the bit rises.

    The bits are set one at a time from code 0 with the half cell on if_p, and
    the last point moves the half cell to if_n.
    """
    currents = {}
    for bit in DAC_BITS:
        currents[f"i_bit{bit}_p_a"] = raw[f"dac_i_p_bit{bit}"] - raw["dac_i_p_code0"]
        currents[f"i_bit{bit}_n_a"] = raw["dac_i_n_code0"] - raw[f"dac_i_n_bit{bit}"]
    # charge of each bit's pre-emphasis into each pin as the bit rises, in the
    # sense of the pin's DAC current
    for bit in DAC_BITS:
        currents[f"q_pre_bit{bit}_p_c"] = raw[f"dac_q_p_bit{bit}"]
        currents[f"q_pre_bit{bit}_n_c"] = raw[f"dac_q_n_bit{bit}"]
    currents["i_half_p_a"] = raw["dac_i_p_code0"] - raw["dac_i_p_unsettled"]
    currents["i_half_n_a"] = raw["dac_i_n_unsettled"] - raw["dac_i_n_code0"]
    weak = [name for name, value in currents.items() if name.startswith("i_") and not value > 0]
    if weak:
        raise ModelError(f"DAC cells that steer no current: {', '.join(weak)}")
    return currents


def decision_law(raw):
    """Latch decision time at 5 mV and its growth per factor of e below it."""
    if not SMALL_DECISION_EDGE_S - DECISION_PERIOD_S < raw["small_low_at"] < SMALL_DECISION_EDGE_S:
        raise ModelError(f"comp fell at {raw['small_low_at']:.4e} s, not on the -0.5 mV decision before "
                         f"{SMALL_DECISION_EDGE_S:.0e} s")
    large = raw["decision_at"] - DECISION_EDGE_S
    small = raw["small_decision_at"] - SMALL_DECISION_EDGE_S
    if not 0 < large < small:
        raise ModelError(f"decision times of {large:.4e} s at 5 mV and {small:.4e} s at 0.5 mV "
                         "do not grow as the input falls")
    return large, (small - large) / math.log(DECISION_LEVEL_V / SMALL_DECISION_LEVEL_V)


def derive(raw, vdd, sweeps):
    omega = 2 * math.pi * F_RF
    y_cg = complex(raw["balun_y_a_rf_re"], raw["balun_y_a_rf_im"])
    y_cs = complex(raw["balun_y_b_rf_re"], raw["balun_y_b_rf_im"])

    # the CG drain current falls with the pin, so its delay is read from -y
    tau_cg = -cmath.phase(-y_cg) / omega
    tau_cs = -cmath.phase(y_cs) / omega
    common = min(tau_cg, tau_cs)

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
        "dac_lsb_a": sum(bits[f"i_bit{bit}_p_a"] for bit in DAC_BITS) / 63,
        "f_preamp_hz": raw["preamp_pole"],
        "t_decision_s": t_decision,
        "tau_decision_s": tau_decision,
        "i_static_a": raw["op_idd"],
    })
    params.update(if_load(sweeps))
    params.update(bits)
    check(params)
    return params


# LARGE-SIGNAL LAWS
def sweep(path):
    """Sweep value and the one vector of a two-vector wrdata file."""
    data = list(measure.read_wrdata(path).values())
    if len(data) != 3:
        raise ModelError(f"{path}: expected a sweep and two vectors")
    return data[1], data[2]


def resample(level, current, grid, current_op, name):
    """Current on a uniform grid of level. A sweep that ends short of the grid
    must end with the device off (under LAW_OFF_SHARE of its operating current),
    and stays at that end beyond it: a CG whose source has reached its drain."""
    order = np.argsort(level, kind="stable")
    level, current = level[order], current[order]
    # where the sink is off, x stands still to within a microvolt
    keep = np.concatenate(([True], np.diff(level) > 1e-6))
    level, current = level[keep], current[keep]
    for end, inside in ((level[0], grid[0] < level[0] - 1e-6), (level[-1], grid[-1] > level[-1] + 1e-6)):
        if inside and abs(float(np.interp(end, level, current))) >= LAW_OFF_SHARE * current_op:
            raise ModelError(f"{name}: sweep covers {level[0]:.3f} to {level[-1]:.3f} V with the device "
                             f"still on, the table needs {grid[0]:.3f} to {grid[-1]:.3f} V")
    return np.interp(grid, level, current)


def slope(grid, values, at):
    """Central difference one grid step each side, as the model checks it."""
    step = grid[1] - grid[0]
    return (np.interp(at + step, grid, values) - np.interp(at - step, grid, values)) / (2 * step)


def grid_about(centre, sweeps, current_op):
    """Uniform grid through the operating point, LAW_SPAN_V each side or as far
    as the sweeps reach. At an end where every sweep finds the device off
    (under LAW_OFF_SHARE of its operating current) the sweep at the operating
    drain level sets the end and the others stay off beyond their own; at an
    end where the device is on, the shortest sweep sets it, and it must lie at
    least LAW_SPAN_MIN_V from the operating point."""
    def current_at(sweep, end):
        level, current = sweep
        order = np.argsort(level)
        return abs(float(np.interp(end, level[order], current[order])))

    central = sweeps[LAW_STEPS.index(0)][0]
    ends = {}
    for side, pick, nearest in (("low", np.min, max), ("high", np.max, min)):
        if all(current_at(sweep, pick(sweep[0])) < LAW_OFF_SHARE * current_op for sweep in sweeps):
            ends[side] = (float(pick(central)), True)
        else:
            ends[side] = (nearest(float(pick(sweep[0])) for sweep in sweeps), False)
    (low, low_off), (high, high_off) = ends["low"], ends["high"]
    if not low < centre < high:
        raise ModelError(f"the sweeps reach {low:.3f} to {high:.3f} V, not the operating point {centre:.3f} V")
    below = min(LAW_SPAN_V, centre - low)
    above = min(LAW_SPAN_V, high - centre)
    if below < LAW_SPAN_MIN_V and not low_off or above < LAW_SPAN_MIN_V and not high_off:
        raise ModelError(f"the sweeps reach {low:.3f} to {high:.3f} V about {centre:.3f} V, "
                         f"less than {LAW_SPAN_MIN_V} V each side with the device still on")
    steps_below = int(np.floor(below / LAW_GRID_STEP_V + 1e-6))
    steps_above = int(np.floor(above / LAW_GRID_STEP_V + 1e-6))
    return centre + LAW_GRID_STEP_V * np.arange(-steps_below, steps_above + 1)


def balun_laws(folder, raw):
    """Tables of CG current against node x, CS current against its gate, both at
    eleven drain levels, and each bleed's current against its drain.

    The CG and CS tables add the bleed back, so they hold the device current
    alone. The pin reaches x and the CS gate through the balun's input network;
    the ratio of the RF transconductance to the table's slope at the operating
    point gives that coupling, so the small-signal gain is the balun bench's.
    """
    drains = {"a": raw["op_v_da"], "b": raw["op_v_db"]}
    bleed = {}
    for side in ("a", "b"):
        level, current = sweep(os.path.join(folder, f"law_bleed_{side}.dat"))
        bleed[side] = (level, current)
    bleed_grid = np.round(np.arange(0.1, raw["op_v_da"] + 0.4, 0.01), 6)

    def bleed_at(side, drain):
        return float(np.interp(drain, *bleed[side]))

    tables = {}
    grids = {}
    for device, side, centre, name in (("cg", "a", raw["law_x_op"], "node x"),
                                       ("cs", "b", raw["op_v_ncs"], "CS gate")):
        sweeps = []
        for step in LAW_STEPS:
            level, path = sweep(os.path.join(folder, f"law_{device}_{step}.dat"))
            sweeps.append((level, path + bleed_at(side, drains[side] + step * LAW_DRAIN_STEP_V)))
        current_op = raw[f"balun_i_{side}"] + bleed_at(side, drains[side])
        grid = grid_about(centre, sweeps, current_op)
        rows = [resample(level, current, grid, current_op, f"{device} law, {name}") for level, current in sweeps]
        tables[device] = (grid, np.array(rows))
        grids[device] = grid
    x_grid, gate_grid = grids["cg"], grids["cs"]

    centre = LAW_STEPS.index(0)
    x_slope = slope(x_grid, tables["cg"][1][centre], raw["law_x_op"])
    gate_slope = slope(gate_grid, tables["cs"][1][centre], raw["op_v_ncs"])
    if not x_slope < 0 < gate_slope:
        raise ModelError(f"CG current slope {x_slope:.4e} S against x, CS {gate_slope:.4e} S against its gate")

    def drain_slope(device, grid, at):
        values = [float(np.interp(at, grid, row)) for row in tables[device][1]]
        return (values[centre + 1] - values[centre - 1]) / (2 * LAW_DRAIN_STEP_V)

    for device, side, at, path in (("cg", "a", raw["law_x_op"], raw["balun_i_a"]),
                                   ("cs", "b", raw["op_v_ncs"], raw["balun_i_b"])):
        grid, rows = tables[device]
        law = float(np.interp(at, grid, rows[centre])) - bleed_at(side, drains[side])
        if abs(law / path - 1) > LAW_CURRENT_TOLERANCE:
            raise ModelError(f"{device} law gives a path current of {law:.4e} A, the balun bench {path:.4e} A")

    bleed_tables = {side: np.interp(bleed_grid, *bleed[side]) for side in ("a", "b")}

    def bleed_slope(side):
        return (bleed_at(side, drains[side] + 0.01) - bleed_at(side, drains[side] - 0.01)) / 0.02

    y_cg = abs(complex(raw["balun_y_a_rf_re"], raw["balun_y_a_rf_im"]))
    y_cs = abs(complex(raw["balun_y_b_rf_re"], raw["balun_y_b_rf_im"]))
    params = {
        "law_x_op_v": raw["law_x_op"],
        "law_cs_gate_op_v": raw["op_v_ncs"],
        "law_da_op_v": drains["a"],
        "law_db_op_v": drains["b"],
        "pin_to_x": y_cg / -x_slope,
        "pin_to_cs_gate": y_cs / gate_slope,
        "slope_cg_drain_s": drain_slope("cg", x_grid, raw["law_x_op"]),
        "slope_cs_drain_s": drain_slope("cs", gate_grid, raw["op_v_ncs"]),
        "slope_bleed_a_s": bleed_slope("a"),
        "slope_bleed_b_s": bleed_slope("b"),
    }
    for name in ("pin_to_x", "pin_to_cs_gate"):
        if not 0.3 < params[name] < 1.5:
            raise ModelError(f"{name} of {params[name]:.3f} is not a coupling of the pin")
    return tables, (bleed_grid, bleed_tables), params


def switch_tables(folder, raw, vdd):
    """Current of each p0 switch against its gate, source at the operating point,
    at each drain level; and its body effect from the raised-source point.

    Returns the gate-source grid and the table of each side, and the gmb/gm of each side.
    """
    tables = {"a": [], "b": []}
    gate = None
    for level in SWITCH_LEVELS:
        data = list(measure.read_wrdata(os.path.join(folder, f"law_switch_{level}.dat")).values())
        if len(data) != 3:
            raise ModelError(f"law_switch_{level}.dat: expected a sweep and two currents")
        if gate is None:
            gate = data[0]
        elif len(data[0]) != len(gate) or np.max(np.abs(data[0] - gate)) > 1e-9:
            raise ModelError(f"law_switch_{level}.dat: another gate sweep")
        tables["a"].append(data[1])
        tables["b"].append(data[2])
    step = gate[1] - gate[0]
    if np.max(np.abs(np.diff(gate) - step)) > 1e-9 or abs(gate[0]) > 1e-9 or abs(gate[-1] - vdd) > 1e-6:
        raise ModelError("the switch table's gate sweep is not uniform from 0 to vdd")

    body = {}
    for side, drain in (("a", "da"), ("b", "db")):
        table = np.array(tables[side])
        tables[side] = table
        source = raw[f"op_v_{drain}"]
        drain_op = raw["op_v_if_p"] if side == "a" else raw["op_v_if_n"]

        def current(gate_source, drain_source):
            row = np.array([np.interp(gate_source + source, gate, values) for values in table])
            levels = SWITCH_DRAIN_STEP_V * np.array(SWITCH_LEVELS)
            return float(np.interp(drain_source, levels, row))

        full = current(vdd - source, drain_op - source)
        if abs(full / raw[f"switch_i_{side}_full"] - 1) > SWITCH_CURRENT_TOLERANCE:
            raise ModelError(f"switch table gives {full:.4e} A on {drain}, the operating point "
                             f"{raw[f'switch_i_{side}_full']:.4e} A")
        raised = raw[f"switch_i_{side}_raised"]
        drain_source = drain_op - source - SOURCE_STEP_V
        low, high = 0.0, vdd - source
        if not current(low, drain_source) < raised < current(high, drain_source):
            raise ModelError(f"raised-source current of {raised:.4e} A on {drain} is outside the switch table")
        for _ in range(60):
            middle = (low + high) / 2
            if current(middle, drain_source) < raised:
                low = middle
            else:
                high = middle
        effective = (low + high) / 2
        body[side] = (vdd - source - SOURCE_STEP_V - effective) / SOURCE_STEP_V
        if not 0 < body[side] < 1:
            raise ModelError(f"body effect of {body[side]:.3f} on {drain} is not a gmb/gm")

        # the gate sweep ends at vdd, so the slope is taken below it
        gm = (current(vdd - source, drain_op - source) - current(vdd - source - step, drain_op - source)) / step
        gds = (current(vdd - source, drain_op - source + SWITCH_DRAIN_STEP_V / 2)
               - current(vdd - source, drain_op - source - SWITCH_DRAIN_STEP_V / 2)) / SWITCH_DRAIN_STEP_V
        fitted = gm * (1 + body[side]) + gds
        measured = raw[f"switch_g_source_{side}"]
        if abs(fitted / measured - 1) > SOURCE_G_TOLERANCE:
            raise ModelError(f"switch table gives gm + gmb + gds {fitted:.4e} S on {drain}, "
                             f"small-signal source conductance is {measured:.4e} S")
    # The IF load read from the macro already holds the switches' output
    # conductance at the operating point, so each table loses its own slope
    # against the drain there and keeps only the bend towards triode.
    levels = SWITCH_DRAIN_STEP_V * np.array(SWITCH_LEVELS)
    for side, drain in (("a", "da"), ("b", "db")):
        drain_op = (raw["op_v_if_p"] if side == "a" else raw["op_v_if_n"]) - raw[f"op_v_{drain}"]
        table = tables[side]
        above = np.array([np.interp(drain_op + SWITCH_DRAIN_STEP_V / 2, levels, column) for column in table.T])
        below = np.array([np.interp(drain_op - SWITCH_DRAIN_STEP_V / 2, levels, column) for column in table.T])
        output = (above - below) / SWITCH_DRAIN_STEP_V
        tables[side] = table - np.outer(levels - drain_op, output)

    gate_source = {"a": gate - raw["op_v_da"], "b": gate - raw["op_v_db"]}
    return gate_source, tables, body


def gate_charge(raw, vdd):
    """Capacitance from one pulse line into each terminal of its switches, by gate level."""
    table = {}
    for terminal in CHARGE_TERMINALS:
        values = np.array([raw[f"charge_c_{terminal}_{level}"] for level in CHARGE_LEVELS])
        if not np.all(values > 0):
            raise ModelError(f"gate capacitance into {terminal} is not positive at every level")
        table[terminal] = values
    return vdd / (len(CHARGE_LEVELS) - 1), table


def write_tables(path, laws, bleeds, charge, switches, corner):
    """Tables the model reads at its start, one block a law, a header line each."""
    with open(path, "w") as handle:
        handle.write(f"# model tables of the {corner} corner, written by benches/model_params.py from the model bench\n")
        for device in ("cg", "cs"):
            grid, rows = laws[device]
            handle.write(f"{device} {len(LAW_STEPS)} {len(grid)} {grid[0]:.9e} {grid[1] - grid[0]:.9e} "
                         f"{LAW_STEPS[0] * LAW_DRAIN_STEP_V:.9e} {LAW_DRAIN_STEP_V:.9e}\n")
            for row in rows:
                handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
        grid, tables = bleeds
        for side in ("a", "b"):
            handle.write(f"bleed_{side} {len(grid)} {grid[0]:.9e} {grid[1] - grid[0]:.9e}\n")
            handle.write(" ".join(f"{value:.9e}" for value in tables[side]) + "\n")
        gate_source, tables, _ = switches
        for side in ("a", "b"):
            gate = gate_source[side]
            handle.write(f"switch_{side} {len(SWITCH_LEVELS)} {len(gate)} {gate[0]:.9e} {gate[1] - gate[0]:.9e} "
                         f"{SWITCH_LEVELS[0] * SWITCH_DRAIN_STEP_V:.9e} {SWITCH_DRAIN_STEP_V:.9e}\n")
            for row in tables[side]:
                handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
        step, table = charge
        for terminal in CHARGE_TERMINALS:
            handle.write(f"charge_{terminal} {len(table[terminal])} {step:.9e}\n")
            handle.write(" ".join(f"{value:.9e}" for value in table[terminal]) + "\n")


def check(params):
    positive = [name for name, value in params.items()
                if not name.startswith(("tau_", "g_cross", "c_cross", "slope_", "q_pre_")) and not value > 0]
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


def write_defparams(params, path, instance="dut", extra=None, tables=None):
    values = dict(params)
    values.update(extra or {})
    if tables is None or '"' in tables:
        raise ModelError(f"no usable table file for the model: {tables}")
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"defparam {instance}.{name} = {value:.9e};\n")
        handle.write(f'defparam {instance}.table_file = "{tables}";\n')


def write_op_include(raw, path):
    with open(path, "w") as handle:
        for name in ("op_v_da", "op_v_db", "op_v_if_p", "op_v_if_n",
                     "op_v_ncg", "op_v_nsink", "op_v_ncs", "op_v_pbleed"):
            handle.write(f".param {name}={raw[name]:.9g}\n")


# GAIN
def short_gain_db(path):
    return measure.short_gain_db(measure.read_wrdata(path))


def conv_gain_db(path):
    """Gain over the last 200 ns of a record with the conversion bench's tone."""
    record = measure.read_wrdata(path)
    return measure.gain_db(record, record["time"][-1])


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
        raw = read_all(folder)
        params = derive(raw, vdd, read_if_sweeps(folder))
        laws, bleeds, law_params = balun_laws(folder, raw)
        params.update(law_params)
        switches = switch_tables(folder, raw, vdd)
        params.update({"gmb_per_gm_da": switches[2]["a"], "gmb_per_gm_db": switches[2]["b"]})
        tables = os.path.abspath(os.path.join(folder, TABLE_FILE))
        write_tables(tables, laws, bleeds, gate_charge(raw, vdd), switches,
                     os.environ.get("SIGNOFF_CORNER", "unnamed"))
        write_params(params, os.path.join(folder, "model_params.txt"))
        write_defparams(params, os.path.join(folder, "model_params.svh"),
                        extra={"t_step_s": 1e-12}, tables=tables)
    elif command == "report":
        params = read_params(os.path.join(folder, "model_params.txt"))
        model = conv_gain_db(os.path.join(folder, "model_conv.dat"))
        transistor = conv_gain_db(os.path.join(folder, "mix.dat"))
        print(f"gain_error_db = {gain_error(model, transistor):.3f}")
        print(f"model_gain_db = {short_gain_db(os.path.join(folder, 'model.dat')):.3f}")
        print(f"model_conv_gain_db = {model:.3f}")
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
