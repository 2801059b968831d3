#!/usr/bin/env python3

import argparse
import csv
import json
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
BAND_RF_HZ = [2.360e9, 2.385e9, 2.405e9, 2.440e9, 2.480e9]
BAND_EDGES_HZ = (2.36e9, 2.4835e9)
DRAWN_CELLS = ["balun", "quad", "if_load"]
FIGURE_SIZE = (6.4, 4.2)   # 640 x 420 px at 100 dpi
DPI = 100
MAX_PNG_BYTES = 100_000


class PlotError(Exception):
    pass


def pyplot():
    # imported here, so that the readers and their tests need no matplotlib
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


# RUN FOLDERS
def need_folder(path):
    if not os.path.isdir(path):
        raise PlotError(f"no run folder {path}")
    return path


def run_figures(folder, log, names):
    """Named figures of one run, from run.log or post.log, each required."""
    path = os.path.join(folder, log)
    try:
        figures = measure.read_figures(path)
        return {name: measure.figure(figures, name, path) for name in names}
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def netlist_kind(folders):
    """extracted core, schematic or partly extracted, from the cells.spice that each run simulated."""
    kinds = set()
    for folder in folders:
        path = os.path.join(folder, "cells.spice")
        if not os.path.isfile(path):
            raise PlotError(f"no netlist {path}, so the source of the data is unknown")
        with open(path) as handle:
            text = handle.read()
        extracted = {cell for cell in DRAWN_CELLS if re.search(rf"(?m)^\* {cell}, extracted\b", text)}
        if not re.search(r"(?m)^\.subckt balun\b", text):
            raise PlotError(f"{path} holds no balun")
        kinds.add("extracted core" if extracted == set(DRAWN_CELLS) else "schematic" if not extracted else "partly extracted")
    if len(kinds) != 1:
        raise PlotError(f"the runs mix netlists: {', '.join(sorted(kinds))}")
    return kinds.pop()


def corner_of(folder):
    """The corner in the name signoff gives a run's folder: CORNER, CORNER_sample_N or CORNER_PARAMETER_VALUE."""
    name = os.path.basename(os.path.normpath(folder))
    match = re.fullmatch(rf"({'|'.join(CORNERS)})(_sample_\d+|_[a-z][a-z0-9]*_[-+.\deE]+)?", name)
    if not match:
        raise PlotError(f"{folder}: the folder name names none of {', '.join(CORNERS)}")
    return match[1]


def save(figure, path, lines):
    """Write the picture, then print the numbers it shows."""
    from PIL import Image

    figure.savefig(path, dpi=DPI)
    pyplot().close(figure)
    # a palette keeps the layout picture under the size limit
    with Image.open(path) as picture:
        picture.convert("RGB").quantize(colors=128).save(path, optimize=True)
    size = os.path.getsize(path)
    if size > MAX_PNG_BYTES:
        os.remove(path)
        raise PlotError(f"{path} came out at {size} bytes, over {MAX_PNG_BYTES}")
    print(f"wrote {path} ({size} bytes)")
    for line in lines:
        print(line)


def title(axes_or_figure, text, source):
    full = f"{text}\n{source}"
    if hasattr(axes_or_figure, "suptitle"):
        axes_or_figure.suptitle(full, fontsize=9)
    else:
        axes_or_figure.set_title(full, fontsize=9)


# BAND
def band_table(folder):
    """(corner, RF Hz) -> (gain dB, S11 dB) for every run under spec/band."""
    runs = os.path.join(need_folder(folder), "spec", "band")
    table, places = {}, []
    for name in sorted(os.listdir(need_folder(runs))):
        place = os.path.join(runs, name)
        if not os.path.isdir(place):
            continue
        corner = corner_of(place)
        f_rf = run_figures(place, "run.log", ["rf_hz"])["rf_hz"]
        figures = run_figures(place, "post.log", ["gain_db", "s11_db"])
        key = (corner, round(f_rf / 1e6) * 1e6)
        if key in table:
            raise PlotError(f"{place}: a second run at {corner} and {f_rf:g} Hz")
        table[key] = (figures["gain_db"], figures["s11_db"])
        places.append(place)
    missing = [f"{corner} {f_rf / 1e9:.3f} GHz" for corner in CORNERS for f_rf in BAND_RF_HZ if (corner, f_rf) not in table]
    if missing:
        raise PlotError(f"{runs}: no run at {', '.join(missing)}")
    return table, places


def plot_band(folder, out):
    lines = []
    table, places = band_table(folder)
    source = f"{folder}, {netlist_kind(places)}, -40 dBm, IF 5 MHz, LO = (RF - 5 MHz)/2"
    figure, (gain_axes, s11_axes) = pyplot().subplots(2, 1, figsize=FIGURE_SIZE, sharex=True)
    ghz = np.array(BAND_RF_HZ) / 1e9
    lines.append("band: corner, RF GHz, gain dB, S11 dB")
    for corner in CORNERS:
        gains = [table[(corner, f_rf)][0] for f_rf in BAND_RF_HZ]
        s11 = [table[(corner, f_rf)][1] for f_rf in BAND_RF_HZ]
        gain_axes.plot(ghz, gains, "o-", color=COLOURS[corner], label=corner)
        s11_axes.plot(ghz, s11, "o-", color=COLOURS[corner], label=corner)
        for f_rf, gain, match in zip(BAND_RF_HZ, gains, s11):
            lines.append(f"band {corner} {f_rf / 1e9:.3f} GHz: gain {gain:.3f} dB, S11 {match:.3f} dB")
    for axes in (gain_axes, s11_axes):
        for edge in BAND_EDGES_HZ:
            axes.axvline(edge / 1e9, color="0.6", linestyle="--", linewidth=0.8)
        axes.grid(True, color="0.85")
        low, high = axes.get_ylim()
        axes.set_ylim(low - 0.15 * (high - low), high + 0.15 * (high - low))
    gain_axes.set_xlim(2.35, 2.49)
    gain_axes.set_ylabel("conversion gain (dB)")
    s11_axes.set_ylabel("S11 (dB)")
    s11_axes.set_xlabel("RF frequency (GHz); band edges dashed, 2.480 GHz stands for 2.4835 GHz")
    s11_axes.legend(fontsize=8, ncol=3, loc="upper left")
    title(figure, "Conversion gain and input match across the band", source)
    figure.tight_layout()
    save(figure, out, lines)


# COMPRESSION
def compression_points(run):
    """corner -> ([(available dBm, gain dB)] of the four levels, input P1dB dBm)."""
    points, places = {}, []
    for corner in CORNERS:
        place = need_folder(os.path.join(run, "spec", "p1db", corner))
        names = [f"level{index}_{part}" for index in range(4) for part in ("pin_dbm", "gain_db")] + ["ip1db_dbm"]
        figures = run_figures(place, "post.log", names)
        levels = [(figures[f"level{index}_pin_dbm"], figures[f"level{index}_gain_db"]) for index in range(4)]
        points[corner] = (levels, figures["ip1db_dbm"])
        places.append(place)
    return points, places


def read_model_curve(path):
    """Columns pin_dbm and gain_db of a model's compression curve."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"pin_dbm", "gain_db"} <= set(reader.fieldnames):
            raise PlotError(f"{path}: columns pin_dbm and gain_db are needed")
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                rows.append((float(row["pin_dbm"]), float(row["gain_db"])))
            except (TypeError, ValueError):
                raise PlotError(f"{path}:{number}: not a number") from None
    if len(rows) < 2 or not all(math.isfinite(value) for row in rows for value in row):
        raise PlotError(f"{path}: fewer than two finite rows")
    return sorted(rows)


def plot_compression(run, model_folder, out):
    lines = []
    points, places = compression_points(run)
    curves, absent = {}, []
    for corner in CORNERS:
        path = os.path.join(model_folder, f"compression_{corner}.csv")
        if os.path.isfile(path):
            curves[corner] = read_model_curve(path)
        else:
            absent.append(path)
    if absent:
        print(f"datasheet_plots.py: no model curve {', '.join(absent)}; plotting the transistor points alone",
              file=sys.stderr)
    model_words = model_folder if not absent else f"{model_folder}, {len(curves)} of 3 corners" if curves else "none yet"
    source = f"transistors: {run} ({netlist_kind(places)}); model: {model_words}"

    figure, axes = pyplot().subplots(figsize=FIGURE_SIZE)
    lines.append("compression: corner, level available dBm, gain dB; input P1dB")
    for corner in CORNERS:
        levels, p1db = points[corner]
        powers, gains = zip(*levels)
        # a straight line between levels is the interpolation that finds P1dB
        axes.plot(powers, gains, "o:", color=COLOURS[corner], linewidth=1, label=f"{corner}, P1dB {p1db:.2f} dBm")
        marker_gain = levels[0][1] - 1.0
        axes.plot([p1db], [marker_gain], "x", color=COLOURS[corner], markersize=10, markeredgewidth=2)
        axes.axvline(p1db, color=COLOURS[corner], linestyle=":", linewidth=1)
        for power, gain in levels:
            lines.append(f"compression {corner}: {power:.2f} dBm, {gain:.3f} dB")
        lines.append(f"compression {corner}: input P1dB {p1db:.2f} dBm, marked at {marker_gain:.3f} dB")
        if corner in curves:
            model_powers, model_gains = zip(*curves[corner])
            axes.plot(model_powers, model_gains, "-", color=COLOURS[corner], linewidth=1)
            try:
                model_p1db = measure.input_p1db(curves[corner])
            except measure.MeasureError as error:
                raise PlotError(f"model curve at {corner}: {error}") from None
            lines.append(f"compression {corner}: model curve of {len(model_powers)} points, {model_gains[0]:.3f} dB at "
                         f"{model_powers[0]:.1f} dBm, input P1dB {model_p1db:.2f} dBm")
    if curves:
        axes.plot([], [], "-", color="0.3", linewidth=1, label="real-number model")
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("conversion gain (dB)")
    axes.grid(True, color="0.85")
    axes.legend(fontsize=8)
    title(axes, "Compression at 2.405 GHz, x marks the input 1 dB point", source)
    figure.tight_layout()
    save(figure, out, lines)


# OFFSET
def read_values(path):
    """row -> {where: value in mV} from a values.csv."""
    if not os.path.isfile(path):
        raise PlotError(f"no table {path}")
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise PlotError(f"{path}: columns row, where, value and unit are needed")
        for number, line in enumerate(reader, start=2):
            if line["row"] not in ("offset_before_trim", "offset_after_trim", "trim_residual"):
                continue
            if line["unit"] != "mV":
                raise PlotError(f"{path}:{number}: unit {line['unit']!r}, not mV")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise PlotError(f"{path}:{number}: not a number") from None
            if not math.isfinite(value):
                raise PlotError(f"{path}:{number}: not finite")
            rows.setdefault(line["row"], {})[line["where"]] = value
    return rows


def samples_at(rows, row, corner, path):
    """sample number -> value of one row at one corner."""
    found = {}
    for where, value in rows.get(row, {}).items():
        match = re.fullmatch(rf"{corner} sample (\d+)", where)
        if match:
            found[int(match[1])] = value
    if not found:
        raise PlotError(f"{path}: no {row} samples at {corner}")
    return found


def spread(values):
    values = list(values)
    return min(values), max(values)


def plot_offset(run, out):
    lines = []
    path = os.path.join(need_folder(run), "spec", "values.csv")
    rows = read_values(path)
    before = samples_at(rows, "offset_before_trim", "tt", path)
    after = samples_at(rows, "offset_after_trim", "tt", path)
    if set(before) != set(after):
        raise PlotError(f"{path}: offset_before_trim and offset_after_trim are not the same tt samples")
    residual = {corner: samples_at(rows, "trim_residual", corner, path) for corner in ("slow_cold", "fast_hot")}
    places = [os.path.join(run, "spec", "trim", f"tt_sample_{number}") for number in sorted(before)]
    places += [os.path.join(run, "spec", "trim", f"{corner}_sample_{number}") for corner in residual for number in residual[corner]]
    source = f"{run}, {netlist_kind(places)}, mismatch samples"

    figure, axes = pyplot().subplots(figsize=FIGURE_SIZE)
    numbers = sorted(before)
    for number in numbers:
        axes.plot([0, 1], [before[number], after[number]], "-", color="0.75", linewidth=0.8)
    axes.plot([0] * len(numbers), [before[n] for n in numbers], "o", color=COLOURS["tt"], label=f"tt before trim ({len(numbers)})")
    axes.plot([1] * len(numbers), [after[n] for n in numbers], "o", color=COLOURS["tt"], fillstyle="none", label=f"tt after trim ({len(numbers)})")
    for position, corner in ((2, "slow_cold"), (3, "fast_hot")):
        values = [residual[corner][n] for n in sorted(residual[corner])]
        axes.plot([position] * len(values), values, "o", color=COLOURS[corner], fillstyle="none",
                  label=f"{corner} after trim ({len(values)})")
    axes.set_xticks([0, 1, 2, 3], ["tt\nbefore", "tt\nafter", "slow_cold\nafter", "fast_hot\nafter"])
    axes.set_xlim(-0.5, 3.5)
    axes.set_ylim(bottom=0)
    axes.set_ylabel("offset magnitude, differential IF (mV)")
    axes.grid(True, axis="y", color="0.85")
    axes.legend(fontsize=8)
    title(axes, "Baseband offset before and after the 6-bit trim", source)
    figure.tight_layout()

    low, high = spread(before.values())
    lines.append(f"offset tt before trim: {len(before)} samples, {low:.3f} to {high:.3f} mV")
    low, high = spread(after.values())
    lines.append(f"offset tt after trim: {len(after)} samples, {low:.3f} to {high:.3f} mV")
    for corner, values in residual.items():
        low, high = spread(values.values())
        lines.append(f"offset {corner} after trim: {len(values)} samples, {low:.3f} to {high:.3f} mV")
    for number in numbers:
        lines.append(f"offset tt sample {number}: {before[number]:.3f} -> {after[number]:.3f} mV")
    save(figure, out, lines)


# TRIM SEARCH
def rising_edges(time, value, level):
    """Interpolated times where value rises through level."""
    above = value >= level
    edges = np.nonzero(~above[:-1] & above[1:])[0]
    share = (level - value[edges]) / (value[edges + 1] - value[edges])
    return time[edges] + share * (time[edges + 1] - time[edges])


def window_mean(time, value, start, stop):
    """Mean of a piecewise-linear record over start..stop."""
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise PlotError(f"window {start}..{stop} s is outside the record {time[0]}..{time[-1]} s")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return np.trapezoid(samples, grid) / (stop - start)


def lo_cycle_means(time, value, f_lo=measure.F_LO):
    """Start times and means of each whole LO cycle from the start of the record."""
    count = int(math.floor((time[-1] - time[0]) * f_lo + 1e-6))
    starts = time[0] + np.arange(count) / f_lo
    return starts, np.array([window_mean(time, value, start, start + 1 / f_lo) for start in starts])


SETTLED_CYCLES = 12   # last 10 ns of a clock period, the window of the trim bench's offsets


def trim_periods(record, f_lo=measure.F_LO):
    """(start s, stop s, code, settled differential IF V) for each whole trim_clk period, and done's rise."""
    needed = ["time", "v(trim_clk)", "v(if_p)", "v(if_n)", "v(done)"] + [f"v(c{bit})" for bit in range(6)]
    missing = [name for name in needed if name not in record]
    if missing:
        raise PlotError(f"the trim record lacks {', '.join(missing)}")
    time = record["time"]
    level = record["v(trim_clk)"].max() / 2
    done = rising_edges(time, record["v(done)"], level)
    if record["v(done)"][-1] < level or not len(done):
        raise PlotError("done does not rise and stay high in the trim record")
    edges = rising_edges(time, record["v(trim_clk)"], level)
    if len(edges) < 2:
        raise PlotError("fewer than two trim_clk edges in the record")
    code = sum((record[f"v(c{bit})"] > level).astype(int) << bit for bit in range(6))
    difference = record["v(if_p)"] - record["v(if_n)"]
    periods = []
    for start, stop in zip(edges[:-1], edges[1:]):
        if stop - start < SETTLED_CYCLES / f_lo:
            raise PlotError(f"clock period {start}..{stop} s is shorter than {SETTLED_CYCLES} LO cycles")
        middle = np.searchsorted(time, (start + stop) / 2)
        settled = window_mean(time, difference, stop - SETTLED_CYCLES / f_lo, stop)
        periods.append((start, stop, int(code[middle]), settled))
    return periods, done[0], code


def plot_trim(folder, out):
    lines = []
    try:
        record = measure.read_wrdata(os.path.join(need_folder(folder), "trim.dat"))
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    periods, done_at, code = trim_periods(record)
    time = record["time"]
    starts, means = lo_cycle_means(time, record["v(if_p)"] - record["v(if_n)"])
    source = f"{folder}, {netlist_kind([folder])}"

    figure, (code_axes, offset_axes) = pyplot().subplots(2, 1, figsize=FIGURE_SIZE, sharex=True)
    code_axes.step(time * 1e9, code, where="post", color="tab:blue")
    code_axes.set_ylabel("trim code")
    code_axes.set_ylim(-2, 65)
    code_axes.set_yticks([0, 16, 32, 48, 63])
    offset_axes.step(starts * 1e9, means * 1e3, where="post", color="tab:red", linewidth=1,
                     label="mean of each LO cycle")
    offset_axes.plot([stop * 1e9 for _, stop, _, _ in periods], [settled * 1e3 for _, _, _, settled in periods],
                     "o", color="black", markersize=4, label=f"mean of the last {SETTLED_CYCLES} LO cycles of a clock")
    # the start-up from the operating point would hide the search, so the scale starts at the first clock edge
    shown = means[starts >= periods[0][0]] * 1e3
    margin = 0.1 * (shown.max() - shown.min())
    offset_axes.set_ylim(shown.min() - margin, shown.max() + margin)
    if (means[starts < periods[0][0]] * 1e3 < shown.min() - margin).any():
        offset_axes.text(0.5, shown.min() - margin / 2, "start-up off scale", fontsize=7, color="0.3", va="bottom")
    offset_axes.axhline(0, color="0.5", linewidth=0.8)
    offset_axes.set_ylabel("if_p - if_n (mV)")
    offset_axes.set_xlabel("time (ns)")
    offset_axes.legend(fontsize=7, loc="upper right")
    for axes in (code_axes, offset_axes):
        axes.axvline(done_at * 1e9, color="0.5", linestyle=":")
        axes.grid(True, color="0.85")
    code_axes.text(done_at * 1e9, 2, " done", fontsize=8, color="0.3")
    title(figure, "Trim search, differential IF offset averaged over whole LO cycles", source)
    figure.tight_layout()

    lines.append(f"trim: done at {done_at * 1e9:.2f} ns, final code {int(code[-1])}")
    lines.append(f"trim: clock period, code, offset over its last {SETTLED_CYCLES} LO cycles")
    for start, stop, value, settled in periods:
        lines.append(f"trim {start * 1e9:.1f} to {stop * 1e9:.1f} ns: code {value}, offset {settled * 1e3:.3f} mV")
    save(figure, out, lines)


# DRAWN CORE
def plot_core(folder, out):
    lines = []
    path = os.path.join(need_folder(folder), "boxes.json")
    if not os.path.isfile(path):
        raise PlotError(f"no {path}; run klayout -zz -rd datasheet={folder} -r layout/render_core.py")
    with open(path) as handle:
        boxes = json.load(handle)
    images = {}
    for cell in DRAWN_CELLS:
        picture = os.path.join(folder, f"{cell}.png")
        if cell not in boxes or not os.path.isfile(picture):
            raise PlotError(f"{folder}: no picture or box of {cell}")
        images[cell] = pyplot().imread(picture)

    # balun on the left, if_load over quad on its right, 15 um apart
    gap = 15.0
    size = {cell: (boxes[cell]["right"] - boxes[cell]["left"], boxes[cell]["top"] - boxes[cell]["bottom"]) for cell in DRAWN_CELLS}
    column = size["balun"][0] + gap
    places = {"balun": (0.0, 0.0), "quad": (column, 0.0), "if_load": (column, size["quad"][1] + gap)}
    figure, axes = pyplot().subplots(figsize=FIGURE_SIZE)
    lines.append("core: cell, width um, height um")
    for cell in DRAWN_CELLS:
        left, bottom = places[cell]
        width, height = size[cell]
        axes.imshow(images[cell], extent=(left, left + width, bottom, bottom + height), interpolation="antialiased")
        cell_width, cell_height = boxes[cell]["cell_width_um"], boxes[cell]["cell_height_um"]
        axes.text(left, bottom + height + 1.5, f"{cell}  {cell_width:.1f} x {cell_height:.1f} um", fontsize=8, va="bottom")
        lines.append(f"core {cell}: {cell_width:.2f} x {cell_height:.2f} um")
    right = max(places[cell][0] + size[cell][0] for cell in DRAWN_CELLS)
    top = max(places[cell][1] + size[cell][1] for cell in DRAWN_CELLS)
    bar = 20.0
    axes.plot([0, bar], [-8, -8], "-", color="black", linewidth=3)
    axes.text(bar + 2, -8, f"{bar:.0f} um", va="center", fontsize=8)
    axes.set_xlim(-3, right + 3)
    axes.set_ylim(-14, top + 10)
    axes.set_aspect("equal")
    axes.axis("off")
    title(axes, "Drawn core cells at a common scale", f"{folder} from build/layout, drawn layout")
    figure.tight_layout()
    save(figure, out, lines)


# LO LEAKAGE
LEAK_NAMES = [("leak_lo_dbm", 1.2), ("leak_2lo_dbm", 2.4), ("leak_4lo_dbm", 4.8)]


def leak_runs(folder, pattern):
    """run name -> figures for the lo_leak runs whose folder names match pattern."""
    runs = os.path.join(need_folder(folder), "spec", "lo_leak")
    found, places = {}, []
    for name in sorted(os.listdir(need_folder(runs))):
        place = os.path.join(runs, name)
        if os.path.isdir(place) and re.fullmatch(pattern, name):
            found[name] = run_figures(place, "post.log", [name for name, _ in LEAK_NAMES])
            places.append(place)
    return found, places


def plot_lo_leak(folder, out):
    lines = []
    corners, places = leak_runs(os.path.join(folder, "corners"), r"(tt|slow_cold|fast_hot)")
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise PlotError(f"{folder}/corners: no lo_leak run at {', '.join(missing)}")
    samples, sample_places = leak_runs(os.path.join(folder, "mismatch"), r"tt_sample_\d+")
    if len(samples) < 2:
        raise PlotError(f"{folder}/mismatch: fewer than two tt mismatch samples")
    source = f"{folder}, {netlist_kind(places + sample_places)}, RF port 50 ohm, EMF zero"

    figure, axes = pyplot().subplots(figsize=FIGURE_SIZE)
    offsets = {"tt": -0.12, "slow_cold": -0.04, "fast_hot": 0.04}
    for corner in CORNERS:
        axes.plot([position + offsets[corner] for position in range(3)], [corners[corner][name] for name, _ in LEAK_NAMES],
                  "o", color=COLOURS[corner], label=f"{corner}, no mismatch")
    lines.append("lo_leak: corner or sample, leak at 1.2, 2.4 and 4.8 GHz in dBm")
    for corner in CORNERS:
        lines.append(f"lo_leak {corner}: " + ", ".join(f"{corners[corner][name]:.2f}" for name, _ in LEAK_NAMES))
    for position, (name, ghz) in enumerate(LEAK_NAMES):
        values = [figures[name] for figures in samples.values()]
        axes.plot([position + 0.14] * len(values), values, "_", color="black", markersize=10,
                  label=f"tt, {len(samples)} mismatch samples" if position == 0 else None)
        low, high = spread(values)
        lines.append(f"lo_leak tt mismatch {ghz} GHz: {len(values)} samples, {low:.2f} to {high:.2f} dBm, median {np.median(values):.2f} dBm")
    for sample, figures in sorted(samples.items(), key=lambda item: int(item[0].rsplit("_", 1)[1])):
        lines.append(f"lo_leak {sample}: " + ", ".join(f"{figures[name]:.2f}" for name, _ in LEAK_NAMES))
    axes.set_xticks(range(3), [f"LO {LEAK_NAMES[0][1]} GHz", f"2 LO {LEAK_NAMES[1][1]} GHz", f"4 LO {LEAK_NAMES[2][1]} GHz"])
    axes.set_xlim(-0.5, 2.5)
    axes.set_ylabel("power into the 50 ohm RF source (dBm)")
    axes.grid(True, axis="y", color="0.85")
    axes.legend(fontsize=8)
    title(axes, "LO leakage at the RF pin, 20 LO cycles after 20 ns", source)
    figure.tight_layout()
    save(figure, out, lines)


# COMMAND LINE
def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet_plots.py")
    commands = parser.add_subparsers(dest="plot", required=True)
    band = commands.add_parser("band")
    band.add_argument("folder")
    band.add_argument("out")
    compression = commands.add_parser("compression")
    compression.add_argument("run")
    compression.add_argument("out")
    compression.add_argument("--model", default="build/model")
    offset = commands.add_parser("offset")
    offset.add_argument("run")
    offset.add_argument("out")
    trim = commands.add_parser("trim")
    trim.add_argument("folder")
    trim.add_argument("out")
    core = commands.add_parser("core")
    core.add_argument("folder")
    core.add_argument("out")
    leak = commands.add_parser("lo-leak")
    leak.add_argument("folder")
    leak.add_argument("out")
    arguments = parser.parse_args(argv[1:])

    if arguments.plot == "band":
        plot_band(arguments.folder, arguments.out)
    elif arguments.plot == "compression":
        plot_compression(arguments.run, arguments.model, arguments.out)
    elif arguments.plot == "offset":
        plot_offset(arguments.run, arguments.out)
    elif arguments.plot == "trim":
        plot_trim(arguments.folder, arguments.out)
    elif arguments.plot == "core":
        plot_core(arguments.folder, arguments.out)
    else:
        plot_lo_leak(arguments.folder, arguments.out)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except PlotError as error:
        print(f"datasheet_plots.py: {error}", file=sys.stderr)
        sys.exit(1)
