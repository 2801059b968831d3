#!/usr/bin/env python3

import math
import os
import re
import sys

F_RF = 2.405e9
F_IF = 5e6
F_FLICKER = 1e5

# pi^2/8: white noise folds from every odd harmonic of the commutation, and the
# signal comes from the two first-order sidebands
FOLD = math.pi ** 2 / 8

BLOCKS = {
    "xbalun": "balun",
    "xbias": "bias",
    "xquad": "quad",
    "xlo": "lo_pulse",
    "xload": "if_load",
    "xdac": "trim_dac",
    "xpre": "preamp",
    "xlatch": "strongarm",
}
RF_SIDE = ("source", "balun", "bias", "quad", "lo_pulse", "lo_drive", "fixture")
IF_SIDE = ("if_load", "trim_dac", "preamp", "strongarm")

SUM_TOLERANCE = 0.01          # device totals against onoise_spectrum, in power
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^(.+?)\s+=\s+({NUMBER})\s*$")
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")


class NoiseError(Exception):
    pass


# READING
def read_spectrum(path, frequency):
    """Output noise power density of each device, V^2/Hz, from 'print all'."""
    if not os.path.isfile(path):
        raise NoiseError(f"no noise record {path}")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            match = LINE.match(line.strip())
            if not match:
                raise NoiseError(f"{path}:{number}: not 'name = number'")
            values.setdefault(match.group(1), []).append(float(match.group(2)))
    if "frequency" not in values or "onoise_spectrum" not in values:
        raise NoiseError(f"{path}: no frequency or onoise_spectrum")
    if abs(values["frequency"][0] / frequency - 1) > 1e-6:
        raise NoiseError(f"{path}: noise at {values['frequency'][0]} Hz, expected {frequency} Hz")

    # a device's own total is the name that no other noise name extends
    names = {name for name in values if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = {}
    for name in names:
        if any(name.startswith(other + "_") for other in names if other != name):
            continue
        if len(values[name]) != 1:
            raise NoiseError(f"{path}: {name} printed {len(values[name])} times")
        totals[name[len("onoise_"):]] = values[name][0] ** 2
    if not totals:
        raise NoiseError(f"{path}: no device noise")
    output = values["onoise_spectrum"][0] ** 2
    if output <= 0 or abs(sum(totals.values()) / output - 1) > SUM_TOLERANCE:
        raise NoiseError(f"{path}: device noise adds to {sum(totals.values()):.4e} V^2/Hz, "
                         f"onoise_spectrum is {output:.4e}")
    thermal = {name[len("onoise_"):-len("_body thermal noise")]: values[name][0]
               for name in values if name.endswith("_body thermal noise")}
    return totals, thermal


def read_impedances(path, names):
    if not os.path.isfile(path):
        raise NoiseError(f"no log {path}")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match and match.group(1) in names:
                found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise NoiseError(f"{path}: no value for {', '.join(missing)}")
    bad = [name for name in names if not found[name] > 0]
    if bad:
        raise NoiseError(f"{path}: not positive: {', '.join(bad)}")
    return found


# BUDGET
def block_of(device):
    """Block of a noise source named as ngspice prints it (n.xdut.xbalun.x3.nsg13_lv_nmos)."""
    if device == "rrf":
        return "source"
    if re.fullmatch(r"rlo\d+", device):
        return "lo_drive"
    parts = device.split(".")
    if len(parts) >= 2 and parts[1].startswith("xsense_"):
        return "fixture"
    if len(parts) >= 3 and parts[1] == "xdut" and parts[2] in BLOCKS:
        return BLOCKS[parts[2]]
    raise NoiseError(f"noise source {device} belongs to no known block")


def by_block(totals):
    blocks = {}
    for device, power in totals.items():
        block = block_of(device)
        blocks[block] = blocks.get(block, 0.0) + power
    return blocks


def budget(rf_totals, if_totals, z_rf, z_if):
    """DSB noise factor and each block's share of the output noise.

    RF-side blocks count at the RF, where they are commutated with the signal.
    IF-side blocks count at the IF, referred to the RF output through the ratio
    of the IF nodes' differential impedance at the two frequencies.
    """
    rf_blocks = by_block(rf_totals)
    if_blocks = by_block(if_totals)
    source = rf_blocks.get("source", 0.0)
    if source <= 0:
        raise NoiseError("the RF source makes no noise")
    scale = (z_rf / z_if) ** 2
    counted = {block: rf_blocks.get(block, 0.0) for block in RF_SIDE}
    counted.update({block: scale * if_blocks.get(block, 0.0) for block in IF_SIDE})
    total = sum(counted.values())
    factor = FOLD * total / source
    shares = {block: 100 * power / total for block, power in counted.items()}
    return factor, shares


def all_at_rf(rf_totals):
    rf_blocks = by_block(rf_totals)
    return FOLD * sum(rf_blocks.values()) / rf_blocks["source"]


def check_resistors(thermal):
    """rppd bodies that make thermal noise; the IF load's must."""
    noisy = [name for name, value in thermal.items() if value > 0]
    if not any(".xdut.xload." in name for name in noisy):
        raise NoiseError("no rppd of the IF load makes thermal noise")
    return len(noisy), len(thermal) - len(noisy)


def decibels(factor):
    return 10 * math.log10(factor)


# ENTRY POINT
def main(argv):
    if len(argv) != 1:
        raise NoiseError("usage: noise_budget.py, in or with SIGNOFF_DIR")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    rf_totals, thermal = read_spectrum(os.path.join(folder, "nf_rf.txt"), F_RF)
    if_totals, _ = read_spectrum(os.path.join(folder, "nf_if.txt"), F_IF)
    flicker_totals, _ = read_spectrum(os.path.join(folder, "nf_flicker.txt"), F_FLICKER)
    z = read_impedances(os.path.join(folder, "run.log"), ["z_rf_ohm", "z_if_ohm", "z_flicker_ohm"])

    factor, shares = budget(rf_totals, if_totals, z["z_rf_ohm"], z["z_if_ohm"])
    flicker, flicker_shares = budget(rf_totals, flicker_totals, z["z_rf_ohm"], z["z_flicker_ohm"])
    noisy, silent = check_resistors(thermal)

    print(f"nf_dsb_db = {decibels(factor):.3f}")
    print(f"nf_flicker_dsb_db = {decibels(flicker):.3f}")
    print(f"nf_all_at_rf_dsb_db = {decibels(all_at_rf(rf_totals)):.3f}")
    for block in RF_SIDE + IF_SIDE:
        print(f"nf_share_{block}_pct = {shares[block]:.2f}")
    for block in RF_SIDE + IF_SIDE:
        print(f"nf_flicker_share_{block}_pct = {flicker_shares[block]:.2f}")
    print(f"rppd_noisy = {noisy}")
    print(f"rppd_silent = {silent}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except NoiseError as error:
        print(f"noise_budget.py: {error}", file=sys.stderr)
        sys.exit(1)
