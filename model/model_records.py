#!/usr/bin/env python3

import argparse
import csv
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402
import model_params  # noqa: E402
from model_params import ModelError  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
CORNER_VDD = {"tt": 1.2, "slow_cold": 1.08, "fast_hot": 1.32}
Z0 = 50.0
JOBS = 2
SEED = 20240611
SAMPLES = 200

# The records run the model at 2 ps (gain) and 5 ps (trim) steps. The gain
# moves by 0.03 dB between 1 and 2 ps.
# The compression record takes the p1db bench's tone and IF (2.405 GHz, 5 MHz)
# and its 200 ns window, because the transistors' compression at -11 dBm is
# 0.6 dB at a 25 MHz IF and 1 dB at 5 MHz.
COMPRESSION_STOP_S = 240e-9
COMPRESSION_RECORD_FROM_S = 30e-9
COMPRESSION_POWERS_DBM = (-40, -22, -16, -14, -13, -12, -11, -10, -9, -8, -6)
GAIN_STEP_S = 2e-12
TRIM_STEP_S = 5e-12


# MODEL BUILDS
def build(folder, top, sources, params, step, tables):
    os.makedirs(folder, exist_ok=True)
    model_params.write_defparams(params, os.path.join(folder, "model_params.svh"),
                                 extra={"t_step_s": step}, tables=os.path.abspath(tables))
    binary = os.path.join(folder, f"{top}.vvp")
    command = ["iverilog", "-g2012", "-DMODEL_PARAMS", "-I", folder, "-s", top, "-o", binary]
    command += [os.path.join(ROOT, source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"{top} does not compile: {result.stderr.strip()}")
    return binary


def run(binary, arguments, log):
    with open(log, "w") as handle:
        result = subprocess.run(["vvp", "-n", binary] + arguments, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ModelError(f"{binary} failed, see {log}")


def corner_params(runs, corner):
    return model_params.read_params(os.path.join(runs, corner, "model_params.txt"))


def corner_tables(runs, corner):
    path = os.path.join(runs, corner, model_params.TABLE_FILE)
    if not os.path.isfile(path):
        raise ModelError(f"no model tables {path}")
    return path


def emf_amplitude(power_dbm):
    return math.sqrt(8 * Z0 * 1e-3 * 10 ** (power_dbm / 10))


# COMPRESSION
def compression(runs, out, powers):
    os.makedirs(out, exist_ok=True)
    for corner in CORNERS:
        params = corner_params(runs, corner)
        folder = os.path.join(out, f"compression_{corner}")
        binary = build(folder, "model_tb", ["model/spire_mix_rnm.sv", "model/quadrature_lo.sv", "model/model_tb.sv"],
                       params, GAIN_STEP_S, corner_tables(runs, corner))

        def level(power):
            record = os.path.join(folder, f"pin_{power:+.0f}.dat")
            run(binary, [f"+vdd={CORNER_VDD[corner]}", f"+emf={emf_amplitude(power):.6e}",
                         f"+f_rf={measure.F_RF:.6e}", f"+stop={COMPRESSION_STOP_S * 1e9:.3f}",
                         f"+record_from={COMPRESSION_RECORD_FROM_S * 1e9:.3f}", f"+record={record}"],
                record + ".log")
            return power, model_params.conv_gain_db(record)

        with ThreadPoolExecutor(JOBS) as pool:
            levels = list(pool.map(level, powers))
        with open(os.path.join(out, f"compression_{corner}.csv"), "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["pin_dbm", "gain_db"])
            for power, gain in levels:
                writer.writerow([f"{power:.1f}", f"{gain:.4f}"])
        print(f"{corner}: small-signal gain {levels[0][1]:.2f} dB, "
              f"input P1dB {measure.input_p1db(levels):.2f} dBm")


# TRIM RUNS
def trim_runs(params, tables, folder, cases, vdd):
    """Each case (if_offset_v, comp_offset_v) through the SAR search, JOBS at a time."""
    binary = build(folder, "model_trim_tb",
                   ["model/spire_mix_rnm.sv", "model/quadrature_lo.sv", "rtl/trim_sar.sv",
                    "model/model_trim_tb.sv"],
                   params, TRIM_STEP_S, tables)
    chunks = [cases[index::JOBS] for index in range(JOBS)]

    def chunk_run(index):
        case_file = os.path.join(folder, f"cases_{index}.txt")
        result_file = os.path.join(folder, f"results_{index}.txt")
        with open(case_file, "w") as handle:
            for if_offset, comp_offset in chunks[index]:
                handle.write(f"{if_offset:.6e} {comp_offset:.6e}\n")
        run(binary, [f"+vdd={vdd}", f"+cases={case_file}", f"+results={result_file}"],
            os.path.join(folder, f"trim_{index}.log"))
        return read_trim_results(result_file, len(chunks[index]))

    with ThreadPoolExecutor(JOBS) as pool:
        parts = list(pool.map(chunk_run, range(JOBS)))
    results = [None] * len(cases)
    for index, part in enumerate(parts):
        results[index::JOBS] = part
    return results


def read_trim_results(path, expected):
    if not os.path.isfile(path):
        raise ModelError(f"no trim results {path}")
    rows = []
    with open(path) as handle:
        header = handle.readline().split()
        if header[:4] != ["if_offset_v", "comp_offset_v", "offset_before_v", "offset_after_v"]:
            raise ModelError(f"{path}: unexpected header")
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            try:
                if len(fields) != 6:
                    raise ValueError
                values = [float(field) for field in fields[:4]] + [int(fields[4]), int(fields[5])]
            except ValueError:
                raise ModelError(f"{path}:{number}: unreadable result") from None
            rows.append(values)
    if len(rows) != expected:
        raise ModelError(f"{path}: {len(rows)} results for {expected} cases")
    return rows


def lsb_volts(params):
    return 2 * params["dac_lsb_a"] * params["r_load_ohm"]


def trimmed_range(rows, limit):
    """Lowest and highest IF offset whose residual is within limit, and whether every offset between does."""
    inside = [row[0] for row in rows if abs(row[3]) <= limit and row[5] == 1]
    if not inside:
        raise ModelError(f"no offset trims to within {limit * 1e3:.1f} mV")
    low, high = min(inside), max(inside)
    whole = all(abs(row[3]) <= limit and row[5] == 1 for row in rows if low <= row[0] <= high)
    return low, high, whole


def trim_sweep(runs, out):
    params = corner_params(runs, "tt")
    offsets = np.round(np.arange(-80.0, 80.0 + 0.25, 0.5), 3) * 1e-3
    comparator_offsets = (0.0, 1e-3, -1e-3)
    cases = [(offset, comp) for comp in comparator_offsets for offset in offsets]
    rows = trim_runs(params, corner_tables(runs, "tt"), os.path.join(out, "trim_sweep"), cases, CORNER_VDD["tt"])
    with open(os.path.join(out, "trim_sweep.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["if_offset_mv", "comp_offset_mv", "offset_before_mv", "offset_after_mv", "code", "done"])
        for row in rows:
            writer.writerow([f"{row[0] * 1e3:.2f}", f"{row[1] * 1e3:.2f}", f"{row[2] * 1e3:.4f}",
                             f"{row[3] * 1e3:.4f}", row[4], row[5]])
    lsb = lsb_volts(params)
    not_done = sum(1 for row in rows if row[5] != 1)
    print(f"differential LSB {lsb * 1e3:.3f} mV at tt, {len(rows)} searches, {not_done} without done")
    for comp in comparator_offsets:
        subset = [row for row in rows if row[1] == comp]
        over = sum(1 for row in subset if abs(row[3]) > lsb)
        low, high, whole = trimmed_range(subset, 5e-3)
        gaps = "" if whole else ", with gaps"
        print(f"comparator offset {comp * 1e3:+.1f} mV: {over} of {len(subset)} offsets leave more than "
              f"one LSB, offsets from {low * 1e3:+.1f} to {high * 1e3:+.1f} mV trim to within 5 mV{gaps}")
    if not_done:
        raise ModelError(f"{not_done} searches did not reach done")


# HISTOGRAM
def mismatch_sigmas(values_paths):
    """IF offset sigma (RMS of the tt offset_before_trim magnitudes) and comparator sigma by corner, V."""
    before = []
    comparator = {}
    for values_csv in values_paths:
        if not os.path.isfile(values_csv):
            raise ModelError(f"no {values_csv}: run the macro's sign-off first")
        with open(values_csv, newline="") as handle:
            for row in csv.DictReader(handle):
                try:
                    if row["row"] == "offset_before_trim" and row["where"].startswith("tt sample"):
                        before.append(float(row["value"]))
                    elif row["row"] == "comparator_offset_sigma":
                        corner = row["where"].split(",")[0].strip()
                        if corner not in CORNERS:
                            raise ValueError(corner)
                        comparator[corner] = float(row["value"])
                except (KeyError, ValueError):
                    raise ModelError(f"{values_csv}: unreadable row {row}") from None
    if len(before) < 2:
        raise ModelError("fewer than two offset_before_trim samples at tt")
    missing = [corner for corner in CORNERS if corner not in comparator]
    if missing:
        raise ModelError(f"no comparator_offset_sigma at {', '.join(missing)}")
    if any(value < 0 for value in before) or any(value <= 0 for value in comparator.values()):
        raise ModelError("negative magnitude or sigma")
    sigmas = {corner: value * 1e-3 for corner, value in comparator.items()}
    return math.sqrt(np.mean(np.square(before))) * 1e-3, sigmas


def histogram(runs, out, values_paths):
    """SAMPLES searches at each corner, IF offsets drawn from the tt sigma, the comparator from its corner's."""
    sigma_if, sigma_comp = mismatch_sigmas(values_paths)
    worst_all = 0.0
    for corner in CORNERS:
        params = corner_params(runs, corner)
        rng = np.random.default_rng(SEED)
        if_offsets = rng.normal(0.0, sigma_if, SAMPLES)
        comp_offsets = rng.normal(0.0, sigma_comp[corner], SAMPLES)
        cases = list(zip(if_offsets, comp_offsets))
        rows = trim_runs(params, corner_tables(runs, corner), os.path.join(out, f"histogram_{corner}"), cases,
                         CORNER_VDD[corner])
        with open(os.path.join(out, f"histogram_{corner}.csv"), "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["sample", "offset_before_mv", "offset_after_mv"])
            for sample, row in enumerate(rows, start=1):
                writer.writerow([sample, f"{row[2] * 1e3:.4f}", f"{row[3] * 1e3:.4f}"])
        worst = max(abs(row[3]) for row in rows)
        worst_all = max(worst_all, worst)
        over = sum(1 for row in rows if abs(row[3]) > 1.3e-3)
        not_done = sum(1 for row in rows if row[5] != 1)
        print(f"{corner}: LSB {lsb_volts(params) * 1e3:.3f} mV, IF offset sigma {sigma_if * 1e3:.3f} mV, "
              f"comparator sigma {sigma_comp[corner] * 1e3:.3f} mV, {SAMPLES} samples, "
              f"worst offset after trim {worst * 1e3:.3f} mV, {over} over 1.3 mV")
        if not_done:
            raise ModelError(f"{corner}: {not_done} searches did not reach done")
    print(f"worst offset after trim over the corners {worst_all * 1e3:.3f} mV")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["compression", "trim", "histogram"])
    parser.add_argument("--runs", required=True, help="folder with one model bench run folder a corner")
    parser.add_argument("--out", required=True)
    parser.add_argument("--values", nargs="+", help="values.csv of a sign-off run, or several that hold the rows between them")
    arguments = parser.parse_args(argv[1:])
    if arguments.record == "compression":
        compression(arguments.runs, arguments.out, [float(power) for power in COMPRESSION_POWERS_DBM])
    elif arguments.record == "trim":
        trim_sweep(arguments.runs, arguments.out)
    else:
        if not arguments.values:
            raise ModelError("histogram needs --values")
        histogram(arguments.runs, arguments.out, arguments.values)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ModelError, measure.MeasureError) as error:
        print(f"model_records.py: {error}", file=sys.stderr)
        sys.exit(1)
