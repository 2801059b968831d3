"""Merge the exactly parallel MOS fingers of Magic's flat extracted netlists.

    extract.py IN_DIR OUT_DIR CELL [CELL ...]

reads IN_DIR/CELL.spice and writes OUT_DIR/CELL.spice. The outer gate fringe
that the merge takes away is put back from the kit's model cards, which are
read from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models.
"""

import glob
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
KIT_MODELS = os.path.join("ihp-sg13g2", "libs.tech", "ngspice", "models")
FRINGE_WIDTH = 1e-6   # PSP's CFRW is the fringe of a 1 um wide finger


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


# KIT EXPRESSIONS
# The kit's parameters are ngspice expressions over the instance parameters,
# with ?: and a few functions.
TOKEN = re.compile(r"\s*(?:(\d+\.?\d*(?:e[+-]?\d+)?|\.\d+(?:e[+-]?\d+)?)|([a-z_]\w*)|(==|!=|>=|<=|&&|\|\||[-+*/()<>?:,!]))",
                   re.IGNORECASE)
FUNCTIONS = {"floor": lambda x: float(int(x // 1)), "max": max, "min": min, "abs": abs}


class Expression:
    def __init__(self, text, names, where):
        self.names = names
        self.where = where
        self.text = text
        self.tokens = []
        position = 0
        text = text.strip()
        while position < len(text):
            match = TOKEN.match(text, position)
            if not match or match.end() == position:
                self.fail(f"cannot read {text[position:]!r}")
            number, name, operator = match.groups()
            if number is not None:
                self.tokens.append(("number", float(number)))
            elif name is not None:
                self.tokens.append(("name", name.lower()))
            else:
                self.tokens.append(("op", operator))
            position = match.end()
        self.position = 0

    def fail(self, message):
        raise ExtractError(f"{self.where}: {message} in {self.text!r}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self, operator=None):
        kind, value = self.peek()
        if kind is None:
            self.fail("unexpected end")
        if operator is not None and (kind, value) != ("op", operator):
            self.fail(f"{operator!r} expected")
        self.position += 1
        return kind, value

    def value(self):
        result = self.conditional()
        if self.position != len(self.tokens):
            self.fail("unexpected text after the expression")
        return result

    def conditional(self):
        test = self.logical()
        if self.peek() == ("op", "?"):
            self.take("?")
            if_true = self.conditional()
            self.take(":")
            if_false = self.conditional()
            return if_true if test else if_false
        return test

    def logical(self):
        result = self.comparison()
        while self.peek() in (("op", "&&"), ("op", "||")):
            _, operator = self.take()
            right = self.comparison()
            result = float(bool(result and right) if operator == "&&" else bool(result or right))
        return result

    def comparison(self):
        result = self.sum()
        while self.peek()[0] == "op" and self.peek()[1] in ("==", "!=", ">", "<", ">=", "<="):
            _, operator = self.take()
            right = self.sum()
            result = float({"==": result == right, "!=": result != right, ">": result > right,
                            "<": result < right, ">=": result >= right, "<=": result <= right}[operator])
        return result

    def sum(self):
        result = self.product()
        while self.peek() in (("op", "+"), ("op", "-")):
            _, operator = self.take()
            right = self.product()
            result = result + right if operator == "+" else result - right
        return result

    def product(self):
        result = self.unary()
        while self.peek() in (("op", "*"), ("op", "/")):
            _, operator = self.take()
            right = self.unary()
            if operator == "*":
                result *= right
            elif right == 0:
                self.fail("division by zero")
            else:
                result /= right
        return result

    def unary(self):
        if self.peek() in (("op", "-"), ("op", "+"), ("op", "!")):
            _, operator = self.take()
            operand = self.unary()
            return {"-": -operand, "+": operand, "!": float(not operand)}[operator]
        return self.primary()

    def primary(self):
        kind, value = self.take()
        if kind == "number":
            return value
        if kind == "op" and value == "(":
            result = self.conditional()
            self.take(")")
            return result
        if kind == "name" and self.peek() == ("op", "("):
            if value not in FUNCTIONS:
                self.fail(f"unknown function {value!r}")
            self.take("(")
            arguments = [self.conditional()]
            while self.peek() == ("op", ","):
                self.take(",")
                arguments.append(self.conditional())
            self.take(")")
            return float(FUNCTIONS[value](*arguments))
        if kind == "name":
            if value not in self.names:
                self.fail(f"{value!r} is not an instance parameter")
            return self.names[value]
        self.fail(f"unexpected {value!r}")


def evaluate(text, names, where):
    text = text.strip()
    if len(text) >= 2 and text[0] == text[-1] == "'":
        text = text[1:-1]
    return Expression(text, names, where).value()


# KIT MODEL CARDS
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*('[^']*'|\S+)")


def read_text(path, encoding="utf-8"):
    try:
        with open(path, encoding=encoding) as handle:
            return handle.read()
    except OSError as error:
        raise ExtractError(f"cannot read {path}: {error.strerror}") from error
    except UnicodeDecodeError as error:
        raise ExtractError(f"cannot read {path}: {error.reason} at byte {error.start}") from error


def assignments(text):
    return [(key.lower(), value) for key, value in ASSIGNMENT.findall(text)]


class SubcktDefinition:
    """One definition of a kit MOS subcircuit: its defaults, includes and switched model lines."""

    def __init__(self, path, name, lines):
        self.path = path
        self.name = name
        self.defaults = {}
        self.includes = []
        self.body = []
        header, *rest = lines
        for key, value in assignments(header[1]):
            self.defaults[key] = spice_number(value)
        for number, line in rest:
            words = line.split()
            head = words[0].lower()
            if head == ".include":
                if len(words) != 2:
                    raise ExtractError(f"{path}:{number}: cannot read {line!r}")
                self.includes.append(os.path.join(os.path.dirname(path), words[1].strip("'\"")))
            elif head in (".if", ".elseif", ".else", ".endif") or head[0] == "n":
                self.body.append((number, line))

    def card_name(self, names):
        """Return the model card that the active branch instantiates for these parameters."""
        active = [True]
        taken = [True]
        cards = []
        for number, line in self.body:
            where = f"{self.path}:{number}"
            head = line.split()[0].lower()
            if head == ".if":
                state = active[-1] and bool(evaluate(line[3:], names, where))
                active.append(state)
                taken.append(state)
            elif head == ".elseif":
                if len(active) < 2:
                    raise ExtractError(f"{where}: .elseif with no .if")
                state = active[-2] and not taken[-1] and bool(evaluate(line[7:], names, where))
                active[-1] = state
                taken[-1] = taken[-1] or state
            elif head == ".else":
                if len(active) < 2:
                    raise ExtractError(f"{where}: .else with no .if")
                active[-1] = active[-2] and not taken[-1]
                taken[-1] = True
            elif head == ".endif":
                if len(active) < 2:
                    raise ExtractError(f"{where}: .endif with no .if")
                active.pop()
                taken.pop()
            elif active[-1]:
                words = line.split()
                if len(words) < 6:
                    raise ExtractError(f"{where}: device line too short")
                cards.append(words[5].lower())
        if len(active) != 1:
            raise ExtractError(f"{self.path}: .if of {self.name} not closed")
        if len(cards) != 1:
            raise ExtractError(f"{self.path}: {self.name} instantiates {len(cards)} devices, not one")
        return cards[0]


def subckt_definitions(path, text, name):
    found = []
    current = None
    for number, line in logical_lines(text, path):
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            current = [(number, line)]
        elif current is not None and head == ".ends":
            found.append(SubcktDefinition(path, name, current))
            current = None
        elif current is not None:
            current.append((number, line))
    if current is not None:
        raise ExtractError(f"{path}: .subckt {name} has no .ends")
    return found


def model_card(paths, card):
    """Return the parameters of one .model card from the included files, as text."""
    found = None
    for path in paths:
        text = read_text(path, "latin-1")
        for number, line in logical_lines(text, path):
            words = line.split()
            if len(words) >= 3 and words[0].lower() == ".model" and words[1].lower() == card:
                if found is not None:
                    raise ExtractError(f"{path}:{number}: model {card} defined twice")
                params = {}
                for key, value in assignments(" ".join(words[3:])):
                    if key in params:
                        raise ExtractError(f"{path}:{number}: {key} given twice in {card}")
                    params[key] = value
                found = (f"{path}:{number}", params)
    if found is None:
        raise ExtractError(f"model {card} not found in {', '.join(paths)}")
    return found


class KitFringe:
    """Outer gate fringe of the kit's MOS subcircuits, per side, read from the model cards.

    Every definition of the subcircuit in the models folder (the plain and the
    mismatch forms, which the corner sections include) is read, and they must
    agree. The fringe expression may name instance parameters only, so no
    corner parameter can move it.
    """

    def __init__(self, models_dir):
        if not os.path.isdir(models_dir):
            raise ExtractError(f"no kit models folder {models_dir}")
        self.models_dir = models_dir
        self.definitions = {}

    def definitions_of(self, subckt):
        if subckt not in self.definitions:
            found = []
            for path in sorted(glob.glob(os.path.join(self.models_dir, "*.lib"))):
                text = read_text(path, "latin-1")   # the kit's comments are not UTF-8
                if re.search(rf"^\s*\.subckt\s+{re.escape(subckt)}\s", text, re.IGNORECASE | re.MULTILINE):
                    found += subckt_definitions(path, text, subckt)
            if not found:
                raise ExtractError(f"no .subckt {subckt} in {self.models_dir}")
            self.definitions[subckt] = found
        return self.definitions[subckt]

    def finger_fringe(self, subckt, params):
        """Fringe on each side of one instance, in F, and where it was read."""
        results = []
        for definition in self.definitions_of(subckt):
            names = dict(definition.defaults)
            for key, value in params.items():
                names[key] = float(value) if isinstance(value, (int, float)) else spice_number(value)
            card = definition.card_name(names)
            where, card_params = model_card(definition.includes, card)
            where = f"{where} ({card})"

            def read(key, default=None):
                if key not in card_params:
                    if default is None:
                        raise ExtractError(f"{where}: no {key}")
                    return default
                return evaluate(card_params[key], names, where)

            if read("swgeo") != 1:
                raise ExtractError(f"{where}: fringe not scaled by width (swgeo is not 1)")
            if read("swjunasym", 0.0) != 0:
                raise ExtractError(f"{where}: drain-side fringe set apart (swjunasym is not 0)")
            if read("wvaro", 0.0) != 0:
                raise ExtractError(f"{where}: width variation wvaro is not 0")
            finger_width = names["w"] / names["ng"] + read("dwq", 0.0)
            results.append((read("cfrw") * finger_width / FRINGE_WIDTH * names["ng"], where))
        values = {round(value, 30) for value, _ in results}
        if len(values) != 1:
            listing = "; ".join(f"{where} {value:.6g}" for value, where in results)
            raise ExtractError(f"{subckt}: the fringe differs between the kit's definitions: {listing}")
        return results[0]


# NETLIST
class Mos:
    def __init__(self, name, nodes, model, params, order):
        self.name = name
        self.drain, self.gate, self.source, self.bulk = nodes
        self.model = model
        self.params = params
        self.order = order
        self.parts = [dict(params)]
        self.fringe = 0.0

    def key(self):
        others = tuple(sorted((name, value) for name, value in self.params.items()
                              if name not in GEOMETRY and name != "ng"))
        finger_width = round(self.params["w"] / self.params["ng"] * 1e12)   # pm
        return (self.model, self.gate, self.bulk, frozenset((self.drain, self.source)), finger_width, others)

    def absorb(self, other):
        flipped = other.drain != self.drain
        for name in GEOMETRY:
            target = SWAPPED[name] if flipped else name
            self.params[target] += other.params[name]
        self.params["ng"] += other.params["ng"]
        self.parts.append(dict(other.params))

    def instance_params(self, params):
        return {key: value for key, value in params.items() if key != "m"}

    def add_fringe(self, kit):
        """Fringe per side that the merged instance lacks against its separate parts."""
        if len(self.parts) == 1:
            return 0.0
        separate = sum(kit.finger_fringe(self.model, self.instance_params(part))[0] for part in self.parts)
        merged, where = kit.finger_fringe(self.model, self.instance_params(self.params))
        self.fringe = separate - merged
        if self.fringe < 0:
            raise ExtractError(f"{self.name}: merged device has {-self.fringe:.4g} F more fringe than its fingers ({where})")
        return self.fringe

    def fringe_sides(self):
        return [(side, node) for side, node in (("gd", self.drain), ("gs", self.source))
                if self.fringe > 0 and node != self.gate]

    def lines(self):
        words = [self.name, self.drain, self.gate, self.source, self.bulk, self.model]
        for name in self.order:
            value = self.params[name]
            if name in UNITS:
                words.append(f"{name}={format_value(name, value)}")
            elif name == "ng":
                words.append(f"ng={value}")
            else:
                words.append(f"{name}={value}")
        lines = [" ".join(words)]

        # the outer fringe of the merged fingers, gate to drain and gate to source
        for side, node in self.fringe_sides():
            lines.append(f"Cfringe_{self.name}_{side} {self.gate} {node} {self.fringe:.6g}")
        return lines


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


def merge_netlist(text, kit, source="netlist"):
    """Return the merged netlist, the MOS counts before and after, and the fringe added in F."""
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
    fringe = 0.0
    for device in kept.values():
        device.add_fringe(kit)
        fringe += device.fringe * len(device.fringe_sides())
    lines = []
    for item in output:
        lines += item.lines() if isinstance(item, Mos) else [item]
    return "\n".join(lines) + "\n", devices, len(kept), fringe


def merge_file(source, target, kit):
    merged, before, after, fringe = merge_netlist(read_text(source), kit, source)
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    with open(target, "w") as handle:
        handle.write(merged)
    return before, after, fringe


def kit_models_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ExtractError("PDK_ROOT is not set, so the kit's model cards cannot be read")
    return os.path.join(root, KIT_MODELS)


def main(argv):
    if len(argv) < 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    in_dir, out_dir, cells = argv[1], argv[2], argv[3:]
    try:
        kit = KitFringe(kit_models_dir())
        for cell in cells:
            target = os.path.join(out_dir, cell + ".spice")
            before, after, fringe = merge_file(os.path.join(in_dir, cell + ".spice"), target, kit)
            print(f"{target}: {before} MOS fingers into {after} devices, {fringe * 1e15:.2f} fF of fringe added")
    except ExtractError as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
