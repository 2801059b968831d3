#!/usr/bin/env python3

import re
import sys

SYNCHRONISERS = ("reset_sync", "enable_sync", "override_sync")
RESET_PORT = "rst_n"


class NetlistError(Exception):
    pass


# LIBERTY
def read_liberty(path):
    """Each cell's input pins, output pins with their functions, and clear pin."""
    cells = {}
    cell = pin = None
    depth = cell_depth = pin_depth = 0
    with open(path) as handle:
        for line in handle:
            text = line.split("/*")[0]
            match = re.match(r'\s*cell\s*\(\s*"?([\w$]+)"?\s*\)\s*{', text)
            if match and cell is None:
                cell = match.group(1)
                cells[cell] = {"inputs": set(), "outputs": {}, "clear": None}
                cell_depth = depth
            elif cell is not None:
                match = re.match(r'\s*pin\s*\(\s*"?(\w+)"?\s*\)\s*{', text)
                if match and pin is None:
                    pin = match.group(1)
                    pin_depth = depth
                match = re.match(r'\s*direction\s*:\s*"?(\w+)"?\s*;', text)
                if match and pin is not None:
                    if match.group(1) == "input":
                        cells[cell]["inputs"].add(pin)
                    elif match.group(1) == "output":
                        cells[cell]["outputs"].setdefault(pin, None)
                match = re.match(r'\s*function\s*:\s*"([^"]*)"\s*;', text)
                if match and pin is not None:
                    cells[cell]["outputs"][pin] = match.group(1).strip()
                match = re.match(r'\s*clear\s*:\s*"\s*(\w+)\s*\'?\s*"\s*;', text)
                if match:
                    cells[cell]["clear"] = match.group(1)
            depth += text.count("{") - text.count("}")
            if pin is not None and depth <= pin_depth:
                pin = None
            if cell is not None and depth <= cell_depth:
                cell = None
    if not cells:
        raise NetlistError(f"{path}: no cells")
    return cells


def is_buffer(description):
    inputs, outputs = description["inputs"], description["outputs"]
    return len(inputs) == 1 and len(outputs) == 1 and list(outputs.values())[0] == next(iter(inputs))


# NETLIST
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*(?:\s*\[\d+\])?)"


def net_name(text):
    text = text.strip()
    if text.startswith("\\"):
        text = text[1:]
    return re.sub(r"\s+", "", text)


def read_netlist(path):
    """Instances as (cell, name, {pin: net}), output port nets and single-net assigns."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"no netlist {path}: {error.strerror}") from None
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    modules = re.findall(r"\bmodule\b(.*?)\bendmodule\b", text, flags=re.S)
    if len(modules) != 1:
        raise NetlistError(f"{path}: {len(modules)} modules, expected one")
    body = modules[0].split(";", 1)[1]

    outputs = set()
    aliases = []
    instances = []
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword in ("input", "wire", "inout"):
            continue
        if keyword == "output":
            match = re.fullmatch(r"output\s*(\[(\d+):(\d+)\])?\s*(" + IDENTIFIER + ")", statement)
            if not match:
                raise NetlistError(f"{path}: can't read '{statement}'")
            name = net_name(match.group(4))
            if match.group(1):
                high, low = int(match.group(2)), int(match.group(3))
                for bit in range(min(high, low), max(high, low) + 1):
                    outputs.add(f"{name}[{bit}]")
            else:
                outputs.add(name)
            continue
        if keyword == "assign":
            match = re.fullmatch(r"assign\s+(" + IDENTIFIER + r")\s*=\s*(" + IDENTIFIER + r"|\d+'[hbd][0-9a-fA-FxXzZ]+)",
                                 statement)
            if not match:
                raise NetlistError(f"{path}: can't read '{statement}'")
            aliases.append((net_name(match.group(2)), net_name(match.group(1))))
            continue
        match = re.fullmatch(r"([\w$]+)\s+(" + IDENTIFIER + r")\s*\((.*)\)", statement, flags=re.S)
        if not match:
            raise NetlistError(f"{path}: can't read '{statement[:80]}'")
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", match.group(3)):
            if net.strip():
                pins[pin] = net_name(net)
        instances.append((match.group(1), net_name(match.group(2)), pins))
    if not instances:
        raise NetlistError(f"{path}: no instances")
    return instances, outputs, aliases


# CHECKS
def check(cells, instances, outputs, aliases):
    """Problems found, and the number of reset pins that rst_n reaches.

    Buffers and assigns are followed, and cells without an output (antenna
    diodes, fillers) are no loads.
    """
    loads = {}
    by_name = {}
    for cell, name, pins in instances:
        if cell not in cells:
            raise NetlistError(f"cell {cell} of {name} is not in the Liberty")
        by_name[name] = (cell, pins)
        if not cells[cell]["outputs"]:
            continue
        for pin, net in pins.items():
            if pin in cells[cell]["inputs"]:
                loads.setdefault(net, []).append((cell, name, pin))
    for source, target in aliases:
        loads.setdefault(source, []).append(("assign", target, ""))

    def reach(start):
        found = []
        pending = [start]
        seen = set()
        while pending:
            net = pending.pop()
            if net in seen:
                continue
            seen.add(net)
            if net in outputs:
                found.append(("output", net, ""))
            for cell, name, pin in loads.get(net, []):
                if cell == "assign":
                    pending.append(name)
                elif is_buffer(cells[cell]):
                    pending.extend(net for pin, net in by_name[name][1].items() if pin in cells[cell]["outputs"])
                else:
                    found.append((cell, name, pin))
        return found

    flops = {}
    for cell, name, pins in instances:
        clear = cells[cell]["clear"]
        if clear is None:
            continue
        for pin in cells[cell]["outputs"]:
            if pin in pins:
                flops.setdefault(pins[pin], []).append((cell, name, pins, clear))

    stages = {}
    for synchroniser in SYNCHRONISERS:
        for bit in (0, 1):
            net = f"{synchroniser}[{bit}]"
            found = flops.get(net, [])
            if len(found) != 1:
                raise NetlistError(f"{len(found)} flops with a clear pin drive {net}, expected one")
            stages[net] = found[0]

    # rst_n to the synchronisers' reset pins alone
    problems = []
    allowed = {(name, clear) for cell, name, pins, clear in stages.values()}
    reached = set()
    for cell, name, pin in reach(RESET_PORT):
        if (name, pin) in allowed:
            reached.add((name, pin))
        else:
            problems.append(f"{RESET_PORT} reaches {describe([(cell, name, pin)])}, not a synchroniser's reset pin")
    for name, clear in sorted(allowed - reached):
        problems.append(f"{RESET_PORT} does not reach the reset pin {name}.{clear}")

    # each first stage to its second stage alone
    for synchroniser in SYNCHRONISERS:
        cell, name, pins, clear = stages[f"{synchroniser}[0]"]
        second = stages[f"{synchroniser}[1]"][1]
        found = []
        for pin in cells[cell]["outputs"]:
            if pin in pins:
                found.extend(reach(pins[pin]))
        if found != [(stages[f"{synchroniser}[1]"][0], second, "D")]:
            problems.append(f"{synchroniser}[0] ({name}) drives {describe(found)}, not only {second}.D")
    return problems, len(reached)


def describe(loads):
    named = [f"the output {name}" if cell == "output" else f"{name}.{pin} ({cell})" for cell, name, pin in loads]
    return ", ".join(named) or "nothing"


def main(argv):
    if len(argv) != 3:
        raise NetlistError("usage: reset_tree.py LIBERTY NETLIST")
    cells = read_liberty(argv[1])
    instances, outputs, aliases = read_netlist(argv[2])
    problems, reached = check(cells, instances, outputs, aliases)
    print(f"rst_n_reset_pins = {reached}")
    print(f"reset_tree_faults = {len(problems)}")
    for problem in problems:
        print(f"reset_tree.py: {problem}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except NetlistError as error:
        print(f"reset_tree.py: {error}", file=sys.stderr)
        sys.exit(1)
