import itertools
import re

import yaml

ROLES = ("tap", "filler", "latch")
# cells that crivet lib leaves out: a latch gets its own timing model, not combinational tables
SUPPLIES = ("VDD", "VSS")
# beside 'role' or 'function', the nodes that the hardening deck checks and a storage cell's window
KEYS = {"role", "function", "storage", "window"}
WINDOW_KEYS = {"clock", "data", "output", "phase"}
# the inner net that times the branches, where a cell buffers its clock
WINDOW_OPTIONS = {"branches"}
PHASES = ("high", "low")
NET_NAME = re.compile(r"[A-Za-z_]\w*")


class FunctionError(ValueError):
    pass


class Expression:
    """A Liberty function (! & | ^ and parentheses) over input pins."""

    def __init__(self, text):
        self.text = text
        self.words = re.findall(r"[A-Za-z_]\w*|[!&|^()]|\S", text)
        self.position = 0
        self.tree = self.either()
        if self.position != len(self.words):
            raise FunctionError(f"function '{text}': cannot read '{self.words[self.position]}'")

    def peek(self):
        return self.words[self.position] if self.position < len(self.words) else None

    def take(self):
        word = self.peek()
        if word is None:
            raise FunctionError(f"function '{self.text}' ends too early")
        self.position += 1
        return word

    def either(self):
        node = self.exclusive()
        while self.peek() == "|":
            self.take()
            node = ("|", node, self.exclusive())
        return node

    def exclusive(self):
        node = self.both()
        while self.peek() == "^":
            self.take()
            node = ("^", node, self.both())
        return node

    def both(self):
        node = self.single()
        while self.peek() == "&":
            self.take()
            node = ("&", node, self.single())
        return node

    def single(self):
        word = self.take()
        if word == "!":
            return ("!", self.single())
        if word == "(":
            node = self.either()
            if self.take() != ")":
                raise FunctionError(f"function '{self.text}': unbalanced parentheses")
            return node
        if re.match(r"^[A-Za-z_]\w*$", word):
            return word
        raise FunctionError(f"function '{self.text}': unexpected '{word}'")

    def inputs(self):
        found = []

        def walk(node):
            if isinstance(node, str):
                if node not in found:
                    found.append(node)
            else:
                for child in node[1:]:
                    walk(child)

        walk(self.tree)
        return found

    def value(self, state):
        def walk(node):
            if isinstance(node, str):
                return bool(state[node])
            if node[0] == "!":
                return not walk(node[1])
            left, right = walk(node[1]), walk(node[2])
            return {"&": left and right, "|": left or right, "^": left != right}[node[0]]

        return walk(self.tree)

    def verilog(self):
        def walk(node):
            if isinstance(node, str):
                return node
            if node[0] == "!":
                return f"~{walk(node[1])}"
            return f"({walk(node[1])} {node[0]} {walk(node[2])})"

        text = walk(self.tree)
        return text[1:-1] if text.startswith("(") and text.endswith(")") else text


class CellFunction:
    """What cells/NAME/cell.yaml declares: a role with no logic, or an output function per pin, and the storage
    nodes that the hardening deck checks (empty when it names none)."""

    def __init__(self, name, role=None, functions=None, storage=(), window=None):
        self.name = name
        self.role = role
        self.storage = list(storage)
        self.window = window
        self.functions = {pin: Expression(text) for pin, text in (functions or {}).items()}

    @property
    def outputs(self):
        return list(self.functions)

    @property
    def inputs(self):
        found = []
        for expression in self.functions.values():
            found += [pin for pin in expression.inputs() if pin not in found]
        return sorted(found)

    def states(self):
        for values in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, values))

    def arcs(self):
        """(output, input, sense, side states that let the input move the output) for every arc."""
        found = []
        for output, expression in self.functions.items():
            for pin in self.inputs:
                rising, falling, sides = False, False, []
                others = [other for other in self.inputs if other != pin]
                for values in itertools.product((0, 1), repeat=len(others)):
                    side = dict(zip(others, values))
                    low = expression.value({**side, pin: 0})
                    high = expression.value({**side, pin: 1})
                    if low == high:
                        continue
                    sides.append(side)
                    rising |= high > low
                    falling |= high < low
                if not sides:
                    continue
                sense = "non_unate" if rising and falling else "positive_unate" if rising else "negative_unate"
                found.append((output, pin, sense, sides))
        return found


def when(state):
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


def load(root, name):
    path = root / "cells" / name / "cell.yaml"
    shown = path.relative_to(root)
    try:
        data = yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise FunctionError(f"{shown}: missing; it declares the cell's function or its role") from None
    except (OSError, UnicodeDecodeError, yaml.YAMLError) as error:
        raise FunctionError(f"{shown}: unreadable ({' '.join(str(error).split())})") from None
    if not isinstance(data, dict) or len(set(data) & {"role", "function"}) != 1 or not set(data) <= KEYS:
        raise FunctionError(f"{shown}: must hold either 'role' ({' or '.join(ROLES)}) or 'function', and beside it "
                            "only 'storage' and 'window'")
    storage = nodes(shown, data["storage"]) if "storage" in data else []
    if "role" in data:
        if data["role"] not in ROLES:
            raise FunctionError(f"{shown}: role '{data['role']}' is not one of {', '.join(ROLES)}")
        window = windowed(shown, data.get("window"), data["role"])
        return CellFunction(name, role=data["role"], storage=storage, window=window)
    if "window" in data:
        raise FunctionError(f"{shown}: a cell with a function has no window")
    functions = data["function"]
    if not isinstance(functions, dict) or not functions or not all(isinstance(text, str) for text in functions.values()):
        raise FunctionError(f"{shown}: 'function' must map each output pin to a Liberty expression")
    try:
        cell = CellFunction(name, functions=functions, storage=storage)
    except FunctionError as error:
        raise FunctionError(f"{shown}: {error}") from None
    if clash := set(cell.outputs) & set(cell.inputs):
        raise FunctionError(f"{shown}: {', '.join(sorted(clash))} is both an input and an output")
    return cell


def windowed(shown, value, role):
    """The window key of a storage cell: its clock, data and output pins and the clock phase that opens it."""
    if value is None:
        if role == "latch":
            raise FunctionError(f"{shown}: a latch must name its 'window' (clock, data, output and phase)")
        return None
    if role != "latch":
        raise FunctionError(f"{shown}: a {role} has no window")
    if not isinstance(value, dict) or not WINDOW_KEYS <= set(value) <= WINDOW_KEYS | WINDOW_OPTIONS:
        raise FunctionError(f"{shown}: 'window' must give exactly {', '.join(sorted(WINDOW_KEYS))} and may give "
                            f"{', '.join(sorted(WINDOW_OPTIONS))}, not {value!r}")
    pins = [value[key] for key in ("clock", "data", "output")]
    if not all(isinstance(pin, str) and NET_NAME.fullmatch(pin) for pin in pins) or len(set(pins)) != 3:
        raise FunctionError(f"{shown}: the window's clock, data and output must be three pin names, not {pins}")
    if "branches" in value and (not isinstance(value["branches"], str) or not NET_NAME.fullmatch(value["branches"])
                                or value["branches"] in pins):
        raise FunctionError(f"{shown}: the window's branches must be an inner net name, not {value['branches']!r}")
    if value["phase"] not in PHASES:
        raise FunctionError(f"{shown}: the window's phase must be high or low, not {value['phase']!r}")
    return dict(value)


def nodes(shown, value):
    """The storage key: a non-empty list of distinct net names, none of them a supply."""
    if (not isinstance(value, list) or not value
            or not all(isinstance(node, str) and NET_NAME.fullmatch(node) for node in value)):
        given = " ".join(repr(value).split())
        raise FunctionError(f"{shown}: 'storage' must list the cell's storage nodes by net name, for example "
                            f"[SB, RB], not {given if len(given) <= 60 else given[:57] + '...'}")
    if twice := sorted({node for node in value if value.count(node) > 1}):
        raise FunctionError(f"{shown}: 'storage' names {', '.join(twice)} twice")
    if supplies := [node for node in value if node in SUPPLIES]:
        raise FunctionError(f"{shown}: 'storage' names the supply {', '.join(supplies)}")
    return list(value)
