import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor

SLEW_NS = 0.07
# a straight ramp whose 20 to 80 % time is the slew lasts slew / 0.6 from rail to rail
RAMP = SLEW_NS * 1e-9 / 0.6
LOAD = 8e-15
MAX_STEP = 2e-12


class CheckError(Exception):
    pass


class Corner:
    def __init__(self, name, section, vdd, temperature):
        self.name = name
        self.section = section
        self.vdd = vdd
        self.temperature = temperature


CORNERS = {
    "typ_1p20V_25C": Corner("typ_1p20V_25C", "mos_tt", 1.2, 25),
    "slow_1p08V_125C": Corner("slow_1p08V_125C", "mos_ss", 1.08, 125),
}


def corner_named(name):
    if name not in CORNERS:
        raise CheckError(f"no corner {name}, only {', '.join(CORNERS)}")
    return CORNERS[name]


def read_text(path):
    try:
        with open(path) as file:
            return file.read()
    except OSError as error:
        raise CheckError(f"{path}: cannot read ({error.strerror})")


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


# logic of the function files

# a when condition such as A&!A_N, one level for each pin
def parse_when(text):
    state = {}
    for term in text.split("&"):
        name = term[1:] if term.startswith("!") else term
        if not name.isidentifier() or name in state:
            raise CheckError(f"'{text}' is no condition of one level for each pin")
        state[name] = not term.startswith("!")
    return state


TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([&|^!()]))")


def parse_expression(text):
    tokens = []
    at = 0
    while at < len(text.rstrip()):
        match = TOKEN.match(text, at)
        if not match:
            raise CheckError(f"'{text}': stray character at column {at + 1}")
        tokens.append(match.group(1) or match.group(2))
        at = match.end()

    def binary(position, operator, inner):
        node, position = inner(position)
        operands = [node]
        while position < len(tokens) and tokens[position] == operator:
            node, position = inner(position + 1)
            operands.append(node)
        return (operands[0] if len(operands) == 1 else (operator, operands)), position

    def disjunction(position):
        return binary(position, "|", exclusive)

    def exclusive(position):
        return binary(position, "^", conjunction)

    def conjunction(position):
        return binary(position, "&", unary)

    def unary(position):
        if position >= len(tokens):
            raise CheckError(f"'{text}': an operand is missing at the end")
        token = tokens[position]
        if token == "!":
            node, position = unary(position + 1)
            return ("!", node), position
        if token == "(":
            node, position = disjunction(position + 1)
            if position >= len(tokens) or tokens[position] != ")":
                raise CheckError(f"'{text}': a ( is never closed")
            return node, position + 1
        if token in "&|^)":
            raise CheckError(f"'{text}': an operand is missing before '{token}'")
        return token, position + 1

    node, position = disjunction(0)
    if position != len(tokens):
        raise CheckError(f"'{text}': stray '{tokens[position]}'")
    return node


def evaluate(node, values):
    if isinstance(node, str):
        if node not in values:
            raise CheckError(f"{node} has no level")
        return values[node]
    operator, operands = node
    if operator == "!":
        return not evaluate(operands, values)
    levels = [evaluate(operand, values) for operand in operands]
    if operator == "&":
        return all(levels)
    if operator == "|":
        return any(levels)
    return sum(levels) % 2 == 1


# a cell from its schematic, function file and extracted netlist

class Cell:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.inputs = []
        self.outputs = []
        self.supplies = []
        self.clock = None
        self.functions = {}
        self.legal = None
        self.node_of_output = {}
        self.netlist = None

    def data_inputs(self):
        return [pin for pin in self.inputs if pin != self.clock]

    def output_levels(self, state, clock=True):
        values = dict(state)
        values[self.clock] = clock
        return {output: evaluate(self.functions[output], values) for output in self.outputs}

    def is_legal(self, state):
        return self.legal is None or evaluate(self.legal, state)


def read_pininfo(cell, path):
    for line in joined_lines(read_text(path)):
        words = line.split()
        if not words or words[0].upper() != "*.PININFO":
            continue
        for word in words[1:]:
            pin, _, direction = word.partition(":")
            {"I": cell.inputs, "O": cell.outputs, "B": cell.supplies}.get(direction.upper(), []).append(pin)
    if not cell.inputs or not cell.outputs:
        raise CheckError(f"{path}: no *.PININFO line with inputs and outputs")


def read_functions(cell, path):
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        name, equals, expression = line.partition("=")
        name = name.strip()
        if not equals or not name:
            raise CheckError(f"{path}:{number}: no 'NAME = expression'")
        node = parse_expression(expression)
        if name == "precharge":
            if not (isinstance(node, tuple) and node[0] == "!" and isinstance(node[1], str)):
                raise CheckError(f"{path}:{number}: precharge is not the complement of one clock pin")
            cell.clock = node[1]
        elif name == "legal":
            cell.legal = node
        elif name in cell.outputs:
            cell.functions[name] = node
        else:
            raise CheckError(f"{path}:{number}: {name} is no output of {cell.name}")
    missing = [output for output in cell.outputs if output not in cell.functions]
    if missing or cell.clock not in cell.inputs:
        raise CheckError(f"{path}: no function of {', '.join(missing) or 'the precharge clock'}")


def read_netlist(cell, path):
    ports = None
    devices = []
    for line in joined_lines(read_text(path)):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.name.lower():
            ports = words[2:]
        elif ports is not None and words[0].lower() == ".ends":
            break
        elif ports is not None and words[0][0] in "XxMm" and len(words) >= 6:
            devices.append([word.lower() for word in words[1:6]])
    if ports is None:
        raise CheckError(f"{path}: no subcircuit {cell.name}")
    cell.ports = ports
    wanted = [pin.lower() for pin in cell.inputs + cell.outputs + cell.supplies]
    if [port.lower() for port in ports] != wanted:
        raise CheckError(f"{path}: the ports of {cell.name} are not those of its schematic, in the same order")

    ground = cell.supplies[-1].lower()
    for output in cell.outputs:
        gates = {gate for drain, gate, source, _, model in devices
                 if "nmos" in model and {drain, source} == {output.lower(), ground}}
        if len(gates) != 1:
            raise CheckError(f"{path}: {len(gates)} gate nets of an nmos from {output} to {ground}, not one")
        cell.node_of_output[output] = gates.pop()
    cell.netlist = os.path.abspath(path)


def read_cell(cells, netlists, name):
    cell = Cell(name)
    read_pininfo(cell, os.path.join(cells, name, name + ".cdl"))
    read_functions(cell, os.path.join(cells, name, name + ".function"))
    read_netlist(cell, os.path.join(netlists, name + ".spice"))
    return cell


# Liberty groups, attributes and complex attributes, as far as the tables need them

class Group:
    def __init__(self, kind, arguments):
        self.kind = kind
        self.arguments = arguments
        self.attributes = {}
        self.complex = {}
        self.groups = []

    def children(self, kind, argument=None):
        return [group for group in self.groups
                if group.kind == kind and (argument is None or group.arguments == [argument])]


LIBERTY_TOKEN = re.compile(r'\s+|\\\n|/\*.*?\*/|"((?:[^"\\]|\\.)*)"|([(){}:;,])|([^\s(){}:;,"\\]+)', re.S)


def liberty_tokens(text, path):
    tokens = []
    at = 0
    while at < len(text):
        match = LIBERTY_TOKEN.match(text, at)
        if not match:
            line = text.count("\n", 0, at) + 1
            raise CheckError(f"{path}:{line}: stray character '{text[at]}'")
        at = match.end()
        if match.group(1) is not None:
            tokens.append(("string", match.group(1).replace("\\\n", "")))
        elif match.group(2):
            tokens.append(("mark", match.group(2)))
        elif match.group(3):
            tokens.append(("word", match.group(3)))
    return tokens


def read_liberty(path):
    tokens = liberty_tokens(read_text(path), path)
    position = 0

    def peek():
        if position >= len(tokens):
            raise CheckError(f"{path}: the file ends inside a group")
        return tokens[position]

    def take(kind, text=None):
        nonlocal position
        token = peek()
        if token[0] != kind or (text and token[1] != text):
            raise CheckError(f"{path}: '{token[1]}' where {text or kind} was expected")
        position += 1
        return token[1]

    def value():
        nonlocal position
        token = peek()
        if token[0] == "mark":
            raise CheckError(f"{path}: '{token[1]}' where a value was expected")
        position += 1
        return token[1]

    def body(group, closed):
        while closed or position < len(tokens):
            if peek() == ("mark", "}"):
                if not closed:
                    raise CheckError(f"{path}: a '}}' closes no group")
                take("mark")
                return
            name = take("word")
            if peek() == ("mark", ":"):
                take("mark")
                group.attributes[name] = value()
                take("mark", ";")
                continue
            take("mark", "(")
            arguments = []
            while peek() != ("mark", ")"):
                arguments.append(value())
                if peek() == ("mark", ","):
                    take("mark")
            take("mark", ")")
            if peek() == ("mark", "{"):
                take("mark")
                child = Group(name, arguments)
                body(child, True)
                group.groups.append(child)
            else:
                take("mark", ";")
                group.complex.setdefault(name, []).append(arguments)

    top = Group("file", [])
    body(top, False)
    if len(top.groups) != 1 or top.groups[0].kind != "library" or top.attributes or top.complex:
        raise CheckError(f"{path}: not one library group")
    return top.groups[0]


def numbers(text, where):
    try:
        return [float(word) for word in text.split(",")]
    except ValueError:
        raise CheckError(f"{where}: '{text}' is not a list of numbers")


def corner_of(library, path):
    name = library.arguments[0] if library.arguments else ""
    found = [corner for corner in CORNERS.values() if name.endswith("_" + corner.name)]
    if len(found) != 1:
        raise CheckError(f"{path}: library {name} names no corner")
    corner = found[0]
    if abs(float(library.attributes.get("nom_voltage", "nan")) - corner.vdd) > 1e-6:
        raise CheckError(f"{path}: nom_voltage is not {corner.vdd} V")
    return corner


# rows of signoff/pending, each a key and its reason
def read_pending(path):
    rows = []
    for number_of_line, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        rows.append((words[0], words[1].strip() if len(words) > 1 else "", f"{path}:{number_of_line}"))
    return rows


# decks and runs

def number(value):
    return f"{value:.6g}"


# a pwl source from the level at 0 and edges (start, level), each a ramp of the given length
def ramps(start_level, edges, ramp=RAMP):
    points = [(0.0, start_level)]
    for start, level in edges:
        if start <= points[-1][0]:
            raise CheckError(f"edges at {points[-1][0]:.4g} s and {start:.4g} s overlap")
        points.append((start, points[-1][1]))
        points.append((start + ramp, level))
    return "pwl(" + " ".join(f"{number(t)} {number(v)}" for t, v in points) + ")"


def deck_text(cell, corner, title, sources, stop, measures, load=LOAD, step=MAX_STEP, truncation=None):
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    lines = [
        f"* {cell.name} {title} at {corner.name}",
        f".lib {os.path.join(kit, 'cornerMOSlv.lib')} {corner.section}",
        f".temp {number(corner.temperature)}",
        f".include {cell.netlist}",
        ".option method=gear reltol=1e-4" + (f" trtol={number(truncation)}" if truncation else ""),
        "xdut " + " ".join(port.lower() for port in cell.ports) + " " + cell.name,
        f"v{cell.supplies[0].lower()} {cell.supplies[0].lower()} 0 {number(corner.vdd)}",
        f"v{cell.supplies[-1].lower()} {cell.supplies[-1].lower()} 0 0",
    ]
    for pin in cell.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 {sources[pin]}")
    for output in cell.outputs:
        lines.append(f"cload_{output.lower()} {output.lower()} 0 {number(load)}")
    lines += [".control", "set num_threads=1", f"tran 1e-12 {number(stop)} 0 {number(step)}"]
    for name, measure in measures:
        lines.append(f"meas tran {name} {measure}")
    for name, _ in measures:
        lines.append(f'echo "{name} $&{name}" >> result.txt')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# the ngspice seconds of one deck, which must end cleanly
def run_ngspice(folder, text):
    os.makedirs(folder, exist_ok=True)
    for stale in ("result.txt", "deck.log"):
        if os.path.exists(os.path.join(folder, stale)):
            os.remove(os.path.join(folder, stale))
    with open(os.path.join(folder, "deck.sp"), "w") as file:
        file.write(text)
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
    shutil.copy(os.path.join(kit, "libs.tech", "ngspice", ".spiceinit"), folder)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    started = time.monotonic()
    with open(os.path.join(folder, "deck.log"), "w") as log:
        try:
            status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT).returncode
        except OSError as error:
            raise CheckError(f"{folder}: cannot run ngspice ({error.strerror})")
    seconds = time.monotonic() - started
    log_text = read_text(os.path.join(folder, "deck.log"))
    if status != 0:
        raise CheckError(f"{folder}: ngspice exited with {status}")
    # ngspice exits 0 after a failed measurement, which it reports on a line of its own
    for line in log_text.splitlines():
        if line.startswith("Error") or "failed!" in line:
            raise CheckError(f"{folder}: {line.strip()}")
    return seconds


def run_deck(folder, text, names):
    run_ngspice(folder, text)
    values = {}
    result = os.path.join(folder, "result.txt")
    text = read_text(result) if os.path.exists(result) else ""
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2:
            try:
                values[words[0]] = float(words[1])
            except ValueError:
                pass
    for name in names:
        if name not in values or not math.isfinite(values[name]):
            raise CheckError(f"{folder}: no measurement {name}")
    return values


# work on every item, jobs at a time, with each failure in place of its result
def run_all(jobs, work, items):
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(work, item) for item in items]
        results, failure = [], None
        for future in futures:
            try:
                results.append(future.result())
            except CheckError as error:
                results.append(error)
                failure = failure or error
    return results, failure
