"""Merge the exactly parallel MOS fingers of Magic's flat extracted netlists.

    extract.py IN_DIR OUT_DIR CELL [CELL ...]

reads IN_DIR/CELL.spice and writes OUT_DIR/CELL.spice.
"""

import os
import re
import sys

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
GEOMETRY = ("w", "as", "ad", "ps", "pd")
SWAPPED = {"w": "w", "as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
UNITS = {"w": ("u", 1e-6), "l": ("u", 1e-6), "ps": ("u", 1e-6), "pd": ("u", 1e-6),
         "as": ("p", 1e-12), "ad": ("p", 1e-12)}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


class ExtractError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ExtractError(f"not a number: {text!r}")
    value = float(match.group(1))
    suffix = match.group(2)
    return value * SUFFIXES[suffix.lower()] if suffix else value


def format_value(key, value):
    unit, scale = UNITS[key]
    return f"{value / scale:.6g}{unit}"


class Mos:
    def __init__(self, name, nodes, model, params, order):
        self.name = name
        self.drain, self.gate, self.source, self.bulk = nodes
        self.model = model
        self.params = params
        self.order = order

    def key(self):
        others = tuple(sorted((name, value) for name, value in self.params.items()
                              if name not in GEOMETRY and name != "ng"))
        return (self.model, self.gate, self.bulk, frozenset((self.drain, self.source)), others)

    def absorb(self, other):
        flipped = other.drain != self.drain
        for name in GEOMETRY:
            target = SWAPPED[name] if flipped else name
            self.params[target] += other.params[name]
        self.params["ng"] += other.params["ng"]

    def line(self):
        words = [self.name, self.drain, self.gate, self.source, self.bulk, self.model]
        for name in self.order:
            value = self.params[name]
            if name in UNITS:
                words.append(f"{name}={format_value(name, value)}")
            elif name == "ng":
                words.append(f"ng={value}")
            else:
                words.append(f"{name}={value}")
        return " ".join(words)


def logical_lines(text, source):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise ExtractError(f"{source}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse_mos(words, where):
    if len(words) < 6:
        raise ExtractError(f"{where}: MOS line too short")
    name, nodes, model = words[0], words[1:5], words[5]
    params, order = {}, []
    for word in words[6:]:
        if "=" not in word:
            raise ExtractError(f"{where}: {word!r} is not NAME=VALUE")
        key, value = word.split("=", 1)
        key = key.lower()
        if key in params:
            raise ExtractError(f"{where}: {key} given twice")
        order.append(key)
        if key in UNITS:
            params[key] = spice_number(value)
        elif key == "ng":
            params[key] = int(spice_number(value))
        elif key == "m":
            if spice_number(value) != 1:
                raise ExtractError(f"{where}: m={value} cannot be merged")
            params[key] = value
        else:
            params[key] = value
    missing = [key for key in ("w", "l") + GEOMETRY[1:] if key not in params]
    if missing:
        raise ExtractError(f"{where}: {name} has no {', '.join(missing)}")
    if "ng" not in params:
        params["ng"] = 1
        order.insert(order.index("l") + 1, "ng")
    return Mos(name, nodes, model, params, order)


def merge_netlist(text, source="netlist"):
    """Return the netlist with parallel fingers merged, and the MOS counts before and after."""
    output = []
    kept = {}
    devices = 0
    elements = 0
    in_subckt = False
    seen_subckt = False
    for number, line in logical_lines(text, source):
        where = f"{source}:{number}"
        if not line or line.startswith("*"):
            output.append(line)
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if in_subckt:
                raise ExtractError(f"{where}: .subckt inside a .subckt")
            in_subckt = seen_subckt = True
            output.append(line)
        elif head == ".ends":
            if not in_subckt:
                raise ExtractError(f"{where}: .ends with no .subckt")
            in_subckt = False
            output.append(line)
        elif head == ".end":
            output.append(line)
        elif not in_subckt:
            raise ExtractError(f"{where}: element outside a .subckt")
        elif head[0] == "x" and len(words) >= 6 and words[5] in MOS_MODELS:
            device = parse_mos(words, where)
            devices += 1
            elements += 1
            key = device.key()
            if key in kept:
                kept[key].absorb(device)
            else:
                kept[key] = device
                output.append(device)
        elif head[0] in "xcr":
            elements += 1
            output.append(line)
        else:
            raise ExtractError(f"{where}: unknown element {words[0]!r}")
    if not seen_subckt or in_subckt:
        raise ExtractError(f"{source}: no complete .subckt")
    if elements == 0:
        raise ExtractError(f"{source}: no device")
    lines = [item.line() if isinstance(item, Mos) else item for item in output]
    return "\n".join(lines) + "\n", devices, len(kept)


def merge_file(source, target):
    try:
        with open(source) as handle:
            text = handle.read()
    except OSError as error:
        raise ExtractError(f"cannot read {source}: {error.strerror}") from error
    merged, before, after = merge_netlist(text, source)
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    with open(target, "w") as handle:
        handle.write(merged)
    return before, after


def main(argv):
    if len(argv) < 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    in_dir, out_dir, cells = argv[1], argv[2], argv[3:]
    try:
        for cell in cells:
            target = os.path.join(out_dir, cell + ".spice")
            before, after = merge_file(os.path.join(in_dir, cell + ".spice"), target)
            print(f"{target}: {before} MOS fingers into {after} devices")
    except ExtractError as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
