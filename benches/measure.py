#!/usr/bin/env python3

import math
import os
import re
import sys

import numpy as np

WINDOW = 200e-9        # one 5 MHz IF cycle, 481 RF cycles, 240 LO cycles
POINTS = 65536
F_RF = 2.405e9
F_IF = 5e6
Z0 = 50.0

# short bench: one 25 MHz IF cycle, 97 RF cycles, 48 LO cycles
SHORT_WINDOW = 40e-9
SHORT_F_RF = 2.425e9
SHORT_F_IF = 25e6

# LO leak bench: 20 LO cycles, harmonics 1, 2 and 4 of the LO
F_LO = 1.2e9
LEAK_CYCLES = 20
LEAK_HARMONICS = {"lo": 1, "2lo": 2, "4lo": 4}

# two-tone bench: RF tones and their products at the IF, on bins of the 200 ns window
TONE_RF = (2.410e9, 2.425e9)
TONE_IF = (10e6, 25e6)
IM3_IF = (5e6, 40e6)       # 2 f1 - f2 and 2 f2 - f1, mixed by 2.4 GHz
IM2_IF = 15e6              # f2 - f1


class MeasureError(Exception):
    pass


# RECORD READING
def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"no record {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2:
            raise MeasureError(f"{path}: no vector names on the first line")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(header)} names")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return {name.lower(): data[:, i] for i, name in enumerate(header)}


# DIRECT DFT
def phasor(time, value, frequency, t_end, window=WINDOW, points=POINTS):
    """Complex amplitude at one bin of the window that ends at t_end."""
    cycles = frequency * window
    if abs(cycles - round(cycles)) > 1e-6:
        raise MeasureError(f"{frequency} Hz is not a bin of a {window} s window")
    t_start = t_end - window
    if time[0] > t_start + 1e-15 or time[-1] < t_end - 1e-15:
        raise MeasureError(f"record {time[0]}..{time[-1]} s does not cover {t_start}..{t_end} s")
    grid = t_start + np.arange(points) * (window / points)
    samples = np.interp(grid, time, value)
    turn = np.exp(-2j * np.pi * frequency * (grid - t_start))
    scale = 1.0 if round(cycles) == 0 else 2.0
    return scale * np.mean(samples * turn)


def gain_db(record, t_end, f_rf=F_RF, f_if=F_IF, window=WINDOW):
    """RF pin to differential IF voltage conversion gain."""
    time = record["time"]
    rf = phasor(time, record["v(rf_in)"], f_rf, t_end, window)
    out = phasor(time, record["v(if_p)"] - record["v(if_n)"], f_if, t_end, window)
    if abs(rf) == 0:
        raise MeasureError("no RF at the pin")
    return 20 * math.log10(abs(out) / abs(rf))


def short_gain_db(record):
    """Gain of a short-bench record, over its last 40 ns."""
    return gain_db(record, record["time"][-1], SHORT_F_RF, SHORT_F_IF, SHORT_WINDOW)


def s11_db(record, t_end, f_rf=F_RF):
    """Reflection seen by a 50 ohm source whose open-circuit voltage is v(rf_emf)."""
    time = record["time"]
    pin = phasor(time, record["v(rf_in)"], f_rf, t_end)
    emf = phasor(time, record["v(rf_emf)"], f_rf, t_end)
    if abs(emf) == 0:
        raise MeasureError("no RF at the source")
    return 20 * math.log10(abs((2 * pin - emf) / emf))


def available_dbm(record, t_end):
    time = record["time"]
    emf = abs(phasor(time, record["v(rf_emf)"], F_RF, t_end))
    return 10 * math.log10(emf ** 2 / (8 * Z0) / 1e-3)


def power_dbm(amplitude, resistance=Z0):
    """Power of a sine of the given peak voltage in a resistor."""
    if amplitude <= 0:
        raise MeasureError("no signal, so no power in dBm")
    return 10 * math.log10(amplitude ** 2 / (2 * resistance) / 1e-3)


# FIGURES PRINTED BY A DECK
def read_figures(path):
    """The "name = number" lines of an ngspice log, the last value of each name."""
    if not os.path.isfile(path):
        raise MeasureError(f"no log {path}")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
            if match:
                try:
                    figures[match[1].lower()] = float(match[2])
                except ValueError:
                    continue
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise MeasureError(f"{path}: no {name} printed")
    value = figures[name]
    if not math.isfinite(value):
        raise MeasureError(f"{path}: {name} is not finite")
    return value


# COMPRESSION
def input_p1db(levels):
    """Input power where the gain has fallen by 1 dB.

    levels holds (available power dBm, gain dB), the first at a small-signal level.
    Between two measured levels the compression is interpolated linearly in dB;
    beyond the last it is extrapolated as third-order, growing with the input power.
    """
    if len(levels) < 3:
        raise MeasureError("need a small-signal level and two large ones")
    levels = sorted(levels)
    reference = levels[0][1]
    previous_power, previous_drop = levels[0][0], 0.0
    for power, gain in levels[1:]:
        drop = reference - gain
        if drop >= 1.0:
            share = (1.0 - previous_drop) / (drop - previous_drop)
            return previous_power + share * (power - previous_power)
        previous_power, previous_drop = power, drop
    if previous_drop <= 0.0:
        raise MeasureError(f"no compression up to {previous_power:.1f} dBm, the last level must be raised")
    return previous_power + 10 * math.log10(1.0 / previous_drop)


def gain_change_at(levels, power_dbm, tolerance_db=0.5):
    """Gain change from the small-signal level to the level nearest power_dbm."""
    levels = sorted(levels)
    power, gain = min(levels[1:], key=lambda level: abs(level[0] - power_dbm))
    if abs(power - power_dbm) > tolerance_db:
        raise MeasureError(f"no level within {tolerance_db} dB of {power_dbm} dBm")
    return abs(levels[0][1] - gain)


# BENCH ENTRY POINTS
def conv(folder):
    record = read_wrdata(os.path.join(folder, "conv.dat"))
    t_end = record["time"][-1]
    print(f"gain_db = {gain_db(record, t_end):.3f}")
    print(f"s11_db = {s11_db(record, t_end):.3f}")


def mix_short(folder):
    record = read_wrdata(os.path.join(folder, "mix_short.dat"))
    print(f"gain_db = {short_gain_db(record):.3f}")


def top(folder):
    record = read_wrdata(os.path.join(folder, "top.dat"))
    print(f"conv_gain_db = {gain_db(record, record['time'][-1]):.3f}")


def p1db(folder, ends):
    record = read_wrdata(os.path.join(folder, "p1db.dat"))
    levels = []
    for index, t_end in enumerate(ends):
        power = available_dbm(record, t_end)
        gain = gain_db(record, t_end)
        print(f"level{index}_pin_dbm = {power:.2f}")
        print(f"level{index}_gain_db = {gain:.3f}")
        levels.append((power, gain))
    print(f"gain_change_22dbm_db = {gain_change_at(levels, -22.0):.3f}")
    print(f"ip1db_dbm = {input_p1db(levels):.2f}")


def band(folder):
    log = os.path.join(folder, "run.log")
    figures = read_figures(log)
    f_rf = figure(figures, "rf_hz", log)
    f_lo = figure(figures, "lo_hz", log)
    expected_lo = (f_rf - F_IF) / 2
    if abs(f_lo - expected_lo) > 1e-4 * expected_lo:
        raise MeasureError(f"LO at {f_lo:.6e} Hz, not {expected_lo:.6e} Hz, so the IF is not {F_IF:g} Hz")
    record = read_wrdata(os.path.join(folder, "band.dat"))
    t_end = record["time"][-1]
    print(f"gain_db = {gain_db(record, t_end, f_rf):.3f}")
    print(f"s11_db = {s11_db(record, t_end, f_rf):.3f}")


def leak_dbm(record, t_end, f_lo=F_LO, cycles=LEAK_CYCLES):
    """Power at each listed LO harmonic in the 50 ohm termination at the RF pin."""
    time = record["time"]
    window = cycles / f_lo
    return {name: power_dbm(abs(phasor(time, record["v(rf_in)"], order * f_lo, t_end, window)))
            for name, order in LEAK_HARMONICS.items()}


def lo_leak(folder):
    record = read_wrdata(os.path.join(folder, "lo_leak.dat"))
    for name, power in leak_dbm(record, record["time"][-1]).items():
        print(f"leak_{name}_dbm = {power:.2f}")


def intermod(record, t_end):
    """Tone power, IIP3 and IIP2 of a two-tone record, all in dBm available.

    Each IM3 product is referred to the fundamental next to it at the output
    (5 MHz to 10 MHz, 40 MHz to 25 MHz), so the IF filter counts alike in both.
    The lower of the two IIP3 figures is the result.
    """
    time = record["time"]
    emf = [abs(phasor(time, record["v(rf_emf)"], f, t_end)) for f in TONE_RF]
    if min(emf) == 0:
        raise MeasureError("a tone is missing at the source")
    tone_dbm = [10 * math.log10(amplitude ** 2 / (8 * Z0) / 1e-3) for amplitude in emf]
    if abs(tone_dbm[0] - tone_dbm[1]) > 0.1:
        raise MeasureError(f"tones of {tone_dbm[0]:.2f} and {tone_dbm[1]:.2f} dBm are not equal")
    out = record["v(if_p)"] - record["v(if_n)"]
    fundamental = [abs(phasor(time, out, f, t_end)) for f in TONE_IF]
    im3 = [abs(phasor(time, out, f, t_end)) for f in IM3_IF]
    im2 = abs(phasor(time, out, IM2_IF, t_end))
    if min(fundamental) == 0 or min(im3) == 0 or im2 == 0:
        raise MeasureError("a fundamental or product is exactly zero")
    pin = sum(tone_dbm) / 2
    iip3 = [pin + 10 * math.log10(f / p) for f, p in zip(fundamental, im3)]
    iip2 = pin + 20 * math.log10(math.sqrt(fundamental[0] * fundamental[1]) / im2)
    dbv = lambda amplitude: 20 * math.log10(amplitude)
    return {"tone_dbm": pin, "iip3_low_dbm": iip3[0], "iip3_high_dbm": iip3[1],
            "iip3_dbm": min(iip3), "iip2_dbm": iip2,
            "fundamental_low_dbv": dbv(fundamental[0]), "fundamental_high_dbv": dbv(fundamental[1]),
            "im3_low_dbv": dbv(im3[0]), "im3_high_dbv": dbv(im3[1]), "im2_dbv": dbv(im2)}


def two_tone(folder):
    record = read_wrdata(os.path.join(folder, "two_tone.dat"))
    for name, value in intermod(record, record["time"][-1]).items():
        print(f"{name} = {value:.2f}")


def main(argv):
    if len(argv) < 2:
        raise MeasureError("usage: measure.py conv|mix_short|top|band|lo_leak|two_tone|p1db [window ends in s]")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if argv[1] == "conv":
        conv(folder)
    elif argv[1] == "mix_short":
        mix_short(folder)
    elif argv[1] == "top":
        top(folder)
    elif argv[1] == "band":
        band(folder)
    elif argv[1] == "lo_leak":
        lo_leak(folder)
    elif argv[1] == "two_tone":
        two_tone(folder)
    elif argv[1] == "p1db":
        p1db(folder, [float(value) for value in argv[2:]])
    else:
        raise MeasureError(f"unknown figure set {argv[1]}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        sys.exit(1)
