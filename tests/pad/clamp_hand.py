import argparse
import ast
import csv
import math
import operator
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELL = "wp_padvdd_clamp"
RESISTOR = "rhigh"
CAPACITOR = "cap_cmim"
MODELS = "libs.tech/ngspice/models"
BOUND = 0.25

# R3-CMC refers its temperature coefficients to 27 C when its card names no tnom, as the kit's rhigh card does
DEFAULT_TNOM = 27.0

NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[tgkmunpfa])?[a-z]*(?![\w.])", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
OPERATORS = {
    ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
    ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos,
    ast.Gt: operator.gt, ast.Lt: operator.lt, ast.GtE: operator.ge, ast.LtE: operator.le,
    ast.Eq: operator.eq, ast.NotEq: operator.ne,
}
HEADER = ["row", "where", "value", "unit", "netlist"]


class HandError(Exception):
    pass


def spice_number(match):
    value = float(match.group(1) + (match.group(2) or ""))
    return repr(value * SCALE.get((match.group(3) or "").lower(), 1.0))


def evaluate(text, scope, where):
    plain = NUMBER.sub(spice_number, text.strip().strip("{}'"))
    try:
        tree = ast.parse(plain, mode="eval").body
    except SyntaxError:
        raise HandError(f"{where}: cannot read the expression {text}")

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in scope:
                raise HandError(f"{where}: {text} uses {node.id}, which is not defined there")
            return scope[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        if isinstance(node, ast.Compare) and len(node.ops) == 1 and type(node.ops[0]) in OPERATORS:
            return float(OPERATORS[type(node.ops[0])](value(node.left), value(node.comparators[0])))
        raise HandError(f"{where}: cannot read the expression {text}")

    try:
        result = value(tree)
    except (ZeroDivisionError, OverflowError):
        raise HandError(f"{where}: {text} has no finite value")
    if not math.isfinite(result):
        raise HandError(f"{where}: {text} has no finite value")
    return result


# whole cards, with continuations joined and comments dropped
def cards(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise HandError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}")
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise HandError(f"{path}: a continuation line stands before any card")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def assignments(text):
    words = re.sub(r"\s*=\s*", "=", text).split()
    return [tuple(word.split("=", 1)) for word in words if "=" in word]


def between(lines, start, end, path, what):
    for first, line in enumerate(lines):
        if start(line):
            for last in range(first + 1, len(lines)):
                if end(lines[last]):
                    return lines[first:last + 1]
            raise HandError(f"{path}: {what} has no end")
    raise HandError(f"{path} has no {what}")


def word(line, index):
    words = line.split()
    return words[index].lower() if len(words) > index else ""


def library_section(path, name):
    lines = between(cards(path), lambda line: word(line, 0) == ".lib" and word(line, 1) == name,
                    lambda line: word(line, 0) == ".endl", path, f"section {name}")
    scope = {}
    for line in lines:
        if word(line, 0) == ".param":
            for key, text in assignments(line[len(".param"):]):
                scope[key.lower()] = evaluate(text, scope, f"{path}, section {name}")
    return scope


def subcircuit(lines, name, path):
    return between(lines, lambda line: word(line, 0) == ".subckt" and word(line, 1) == name.lower(),
                   lambda line: word(line, 0) == ".ends", path, f"subcircuit {name}")


def element(line):
    words = [re.sub(r"^\$\[(.*)\]$", r"\1", item) for item in re.sub(r"\s*=\s*", "=", line).split()]
    plain = [item for item in words if "=" not in item]
    values = {key.lower(): text for key, text in assignments(line)}
    return plain[0], plain[1:-1], plain[-1].lower() if len(plain) > 1 else "", values


def model_card(lines, name, path):
    for line in lines:
        found = re.match(r"\.model\s+(\S+)\s+(\S+)\s*\(?(.*?)\)?\s*$", line, re.I)
        if found and found.group(1).lower() == name.lower():
            return {key.lower(): text for key, text in assignments(found.group(3))}
    raise HandError(f"{path} has no model {name}")


# a subcircuit's parameters in their order, with the instance's values in place of the defaults
def parameters(lines, instance, scope, where):
    scope = dict(scope)
    for line in lines:
        if word(line, 0) == ".param":
            for key, text in assignments(line[len(".param"):]):
                key = key.lower()
                given = instance.get(key)
                scope[key] = evaluate(given, {}, where) if given is not None else evaluate(text, scope, where)
    return scope


def temperature_factor(card, first, second, temp, tnom, where):
    rise = temp - tnom
    return 1 + evaluate(card.get(first, "0"), {}, where) * rise + evaluate(card.get(second, "0"), {}, where) * rise ** 2


# an instance's m reaches the device through the subcircuit's own m where it declares one
def multiplier(values, instance, scope, where):
    given = 1.0 if "m" in scope else evaluate(instance.get("m", "1"), {}, where)
    return evaluate(values.get("m", "1"), scope, where) * given


def resistance(kit, corner, instance):
    section = library_section(kit / "cornerRES.lib", f"res_{corner['res']}")
    path = kit / "resistors_mod.lib"
    lines = cards(path)
    body = subcircuit(lines, RESISTOR, path)
    where = f"{path}, subcircuit {RESISTOR}"
    scope = parameters(body, instance, section, where)
    devices = [element(line) for line in body[1:-1] if line[0].lower() in "nr"]
    if len(devices) != 1:
        raise HandError(f"{where} holds {len(devices)} resistor devices, not one")
    _, _, model, values = devices[0]
    card = model_card(body, model, path)
    for key in ("rsh", "rc"):
        if key not in card:
            raise HandError(f"{path}: model {model} gives no {key}")

    # R3-CMC takes xw and xl in um
    width = evaluate(values.get("w", "0"), scope, where) + evaluate(card.get("xw", "0"), {}, where) * 1e-6
    length = evaluate(values.get("l", "0"), scope, where) + evaluate(card.get("xl", "0"), {}, where) * 1e-6
    if width <= 0 or length <= 0:
        raise HandError(f"{where}: the resistor's effective width or length is not positive")
    tnom = evaluate(card.get("tnom", str(DEFAULT_TNOM)), {}, where)
    sheet = evaluate(card["rsh"], scope, where) * length / width
    head = evaluate(card["rc"], scope, where)
    sheet *= temperature_factor(card, "tc1", "tc2", corner["temp"], tnom, where)
    head *= temperature_factor(card, "tc1rc", "tc2rc", corner["temp"], tnom, where)
    return (sheet + 2 * head) / multiplier(values, instance, scope, where)


def capacitance(kit, corner, instance):
    section = library_section(kit / "cornerCAP.lib", f"cap_{corner['cap']}")
    path = kit / "capacitors_mod.lib"
    lines = cards(path)
    body = subcircuit(lines, CAPACITOR, path)
    where = f"{path}, subcircuit {CAPACITOR}"
    scope = parameters(body, instance, section, where)

    # the subcircuit gives the same plate under each branch of its .if, with and without an initial condition
    plates = [element(line) for line in body[1:-1] if line[0].lower() == "c"]
    if not plates:
        raise HandError(f"{where} holds no capacitor")
    _, _, model, values = plates[0]
    card = model_card(lines, model, path)
    if "cj" not in card:
        raise HandError(f"{path}: model {model} gives no cj")
    scale = evaluate(values.get("scale", "1"), scope, where)
    width = evaluate(values.get("w", "0"), scope, where) * scale
    length = evaluate(values.get("l", "0"), scope, where) * scale
    area = evaluate(card["cj"], scope, where) * width * length
    edge = evaluate(card.get("cjsw", "0"), scope, where) * 2 * (width + length)
    tnom = evaluate(card.get("tnom", str(DEFAULT_TNOM)), {}, where)
    factor = temperature_factor(card, "tc1", "tc2", corner["temp"], tnom, where)
    return (area + edge) * factor * multiplier(values, instance, scope, where)


def drawn(schematic):
    lines = subcircuit(cards(schematic), CELL, schematic)
    found = {RESISTOR: [], CAPACITOR: []}
    for line in lines[1:-1]:
        _, _, model, values = element(line)
        if model in found:
            found[model].append({key: text for key, text in values.items() if key in ("w", "l", "m")})
    for model, instances in found.items():
        if len(instances) != 1:
            raise HandError(f"{schematic}: {CELL} holds {len(instances)} {model}, not one")
        if not {"w", "l"} <= instances[0].keys():
            raise HandError(f"{schematic}: the {model} of {CELL} lacks its w or l")
    return found[RESISTOR][0], found[CAPACITOR][0]


def corners_of(limits):
    try:
        with open(limits, "rb") as stream:
            entries = tomllib.load(stream).get("corner", [])
    except OSError as error:
        raise HandError(f"cannot read {limits}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise HandError(f"{limits}: {error}")
    corners = []
    for entry in entries:
        try:
            corners.append({"name": str(entry["name"]), "vdd": float(entry["vdd"]), "temp": float(entry["temp"]),
                            "res": str(entry.get("res", "typ")), "cap": str(entry.get("cap", "typ"))})
        except (KeyError, TypeError, ValueError):
            raise HandError(f"{limits}: a [[corner]] lacks its name, vdd or temp")
    if not corners:
        raise HandError(f"{limits} has no [[corner]]")
    return corners


def simulated(path, rows, corners):
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise HandError(f"cannot read {path}: {error.strerror}")
    except csv.Error as error:
        raise HandError(f"{path}: {error}")
    if not lines or lines[0] != HEADER:
        raise HandError(f"{path}: the first line is not {','.join(HEADER)}")
    known = {corner["name"] for corner in corners}
    found = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise HandError(f"{path}, line {number}: {len(fields)} fields, not {len(HEADER)}")
        row, where, text, unit, netlist = fields
        if row not in rows:
            continue
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value <= 0:
            raise HandError(f"{path}, line {number}: {text!r} is not a positive number")
        corner = where.split()[0] if where.split() else ""
        if corner not in known:
            raise HandError(f"{path}, line {number}: {where!r} names no corner of the limits file")
        if unit != "us":
            raise HandError(f"{path}, line {number}: {row} is in {unit!r}, not us")
        if (row, corner) in found:
            raise HandError(f"{path}, line {number}: {row} at {corner} is given twice")
        found[(row, corner)] = (value, netlist)
    for corner in corners:
        for row in rows:
            if (row, corner["name"]) not in found:
                raise HandError(f"{path} has no {row} at {corner['name']}")
    return found


def hand(kit, schematic, corners):
    resistor, capacitor = drawn(schematic)
    figures = {}
    for corner in corners:
        ohms = resistance(kit, corner, resistor)
        farads = capacitance(kit, corner, capacitor)
        tau = ohms * farads
        switch = corner["vdd"] / 2
        figures[corner["name"]] = {"r": ohms, "c": farads, "tau_us": tau * 1e6,
                                   "ontime_us": tau * math.log(corner["vdd"] / switch) * 1e6}
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description="The clamp trigger's time constant and on-time from the drawn "
                                     "resistor and capacitor and the kit's models, beside sign-off's figures.")
    parser.add_argument("--values", default=str(ROOT / "build/signoff/weftpad_io/spec/values.csv"))
    parser.add_argument("--schematic", default=str(ROOT / f"cells/{CELL}/{CELL}.cdl"))
    parser.add_argument("--limits", default=str(ROOT / "signoff/weftpad_io.limits.toml"))
    parser.add_argument("--kit", default=os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2"))
    parser.add_argument("--tau-row", default="clamp_tau")
    parser.add_argument("--ontime-row", default="clamp_ontime")
    options = parser.parse_args(argv)

    try:
        corners = corners_of(options.limits)
        figures = hand(Path(options.kit) / MODELS, options.schematic, corners)
        rows = {"tau_us": options.tau_row, "ontime_us": options.ontime_row}
        values = simulated(options.values, rows.values(), corners)
    except HandError as error:
        print(f"clamp_hand: {error}", file=sys.stderr)
        return 1

    print(f"{'corner':18} {'R kohm':>9} {'C pF':>7} {'tau us':>7} {'sim':>7} {'apart':>7} "
          f"{'on us':>7} {'sim':>7} {'apart':>7}  netlist")
    failures = []
    for corner in corners:
        name, figure = corner["name"], figures[corner["name"]]
        columns = [f"{name:18} {figure['r'] / 1e3:9.1f} {figure['c'] * 1e12:7.4f}"]
        for key, row in rows.items():
            value, netlist = values[(row, name)]
            apart = value / figure[key] - 1
            columns.append(f"{figure[key]:7.4f} {value:7.4f} {apart * 100:6.1f}%")
            if abs(apart) > BOUND:
                failures.append(f"at {name} the simulated {row} is {value:.4g} us and the hand calculation "
                                f"{figure[key]:.4g} us, {abs(apart) * 100:.1f} % apart, more than {BOUND * 100:.0f} %")
        print(" ".join(columns) + f"  {netlist}")
    for failure in failures:
        print(f"clamp_hand: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
