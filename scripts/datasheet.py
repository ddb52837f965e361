import argparse
import io
import json
import math
import os
import re
import sys
import tomllib

from reportlab.lib import colors
from reportlab.lib.enums import TA_LEFT
from reportlab.lib.pagesizes import A4
from reportlab.lib.styles import ParagraphStyle
from reportlab.lib.utils import ImageReader
from reportlab.platypus import Image, Paragraph, SimpleDocTemplate, Spacer, Table, TableStyle
from reportlab.platypus.doctemplate import LayoutError

# The characteriser writes these as index points of every delay and energy table (specify_slew_ns and
# specify_load_pf in src/char/liberty.hpp). Elsewhere the figures are interpolated and marked.
SLEW_NS = 0.07
LOAD_PF = 0.008

SLEW_VARIABLES = {"input_net_transition", "input_transition_time"}
LOAD_VARIABLES = {"total_output_net_capacitance"}
CONSTRAINT_TYPES = ("setup", "hold", "recovery", "removal", "skew", "min_pulse", "minimum_period",
                    "nochange", "non_seq")

TIME_UNITS = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
CAPACITANCE_UNITS = {"ff": 1e-3, "pf": 1.0, "nf": 1e3}
POWER_UNITS = {"fw": 1e-3, "pw": 1.0, "nw": 1e3, "uw": 1e6, "mw": 1e9, "w": 1e12}
VOLTAGE_UNITS = {"mv": 1e-3, "v": 1.0}

VERDICTS = {"PASS", "OPEN", "PARTIAL", "FAIL", "ERROR"}

FONT_SIZES = [8.0, 7.5, 7.0, 6.5, 6.0, 5.5, 5.0]
MARGIN = 36


class Failure(Exception):
    pass


# liberty reader

class Token:
    def __init__(self, kind, text, line):
        self.kind = kind
        self.text = text
        self.line = line

    def shown(self):
        return f'"{self.text}"' if self.kind == "string" else self.text


class Group:
    def __init__(self, kind, arguments, line):
        self.kind = kind
        self.arguments = arguments
        self.line = line
        self.simple = {}
        self.complex = {}
        self.groups = []

    def value(self, name):
        entry = self.simple.get(name)
        return entry[0] if entry else None

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def name(self):
        return self.arguments[0] if self.arguments else ""


def continuation(text, index):
    if text.startswith("\\\n", index):
        return 2
    if text.startswith("\\\r\n", index):
        return 3
    return 0


def tokenize(text, path):
    tokens = []
    index, line, length = 0, 1, len(text)
    while index < length:
        char = text[index]
        joined = continuation(text, index)
        if joined:
            index += joined
            line += 1
        elif char == "\n":
            index += 1
            line += 1
        elif char.isspace():
            index += 1
        elif text.startswith("/*", index):
            end = text.find("*/", index + 2)
            if end < 0:
                raise Failure(f"{path}:{line}: the comment is not closed")
            line += text.count("\n", index, end)
            index = end + 2
        elif char == '"':
            start = line
            index += 1
            chars = []
            while True:
                if index >= length:
                    raise Failure(f"{path}:{start}: the string is not closed")
                joined = continuation(text, index)
                if joined:
                    index += joined
                    line += 1
                elif text[index] == "\\" and index + 1 < length:
                    chars.append(text[index + 1])
                    index += 2
                elif text[index] == "\n":
                    raise Failure(f"{path}:{start}: the string is not closed at the end of its line")
                elif text[index] == '"':
                    index += 1
                    break
                else:
                    chars.append(text[index])
                    index += 1
            tokens.append(Token("string", "".join(chars), start))
        elif char in "(){}:;,":
            tokens.append(Token(char, char, line))
            index += 1
        else:
            end = index
            while (end < length and not text[end].isspace() and text[end] not in '(){}:;,"'
                   and not text.startswith("/*", end) and not continuation(text, end)):
                end += 1
            tokens.append(Token("word", text[index:end], line))
            index = end
    return tokens


class Parser:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.path = path
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def error(self, line, message):
        return Failure(f"{self.path}:{line}: {message}")

    def library(self):
        name = self.take()
        if name is None:
            raise Failure(f"{self.path}: the file is empty")
        if name.kind != "word" or name.text != "library":
            raise self.error(name.line, f"expected library (NAME) {{ at the start, found {name.shown()}")
        opening = self.take()
        if opening is None or opening.kind != "(":
            raise self.error(name.line, "expected ( after library")
        arguments, closing = self.arguments(name)
        brace = self.take()
        if brace is None or brace.kind != "{":
            raise self.error(closing, "expected { after library (NAME)")
        library = Group("library", arguments, name.line)
        self.body(library)
        extra = self.peek()
        if extra is not None:
            raise self.error(extra.line, f"{extra.shown()} after the end of the library group")
        return library

    def body(self, group):
        while True:
            token = self.take()
            if token is None:
                raise self.error(group.line, f"group {group.kind} ({', '.join(group.arguments)}) is not closed")
            if token.kind == "}":
                return
            if token.kind != "word":
                raise self.error(token.line, f"expected an attribute or a group, found {token.shown()}")
            self.statement(token, group)

    def statement(self, name, group):
        token = self.take()
        if token is None:
            raise self.error(name.line, f"the file ends after {name.text}")
        if token.kind == ":":
            words = []
            while True:
                following = self.peek()
                if following is None:
                    raise self.error(name.line, f"the file ends in the value of {name.text}")
                if following.kind == ";":
                    self.position += 1
                    break
                # the semicolon may be left out at the end of a line or before a closing brace
                if following.kind == "}" or (words and following.line != words[-1].line):
                    break
                if following.kind not in ("word", "string"):
                    raise self.error(following.line, f"unexpected {following.shown()} in the value of {name.text}")
                words.append(self.take())
            if not words:
                raise self.error(name.line, f"{name.text} has no value")
            group.simple[name.text] = (" ".join(word.text for word in words), name.line)
        elif token.kind == "(":
            arguments, closing = self.arguments(name)
            following = self.peek()
            if following is not None and following.kind == "{":
                self.position += 1
                child = Group(name.text, arguments, name.line)
                self.body(child)
                group.groups.append(child)
                return
            if following is not None and following.kind == ";":
                self.position += 1
            elif following is not None and following.kind != "}" and following.line == closing:
                raise self.error(closing, f"expected ; or {{ after {name.text} (...), found {following.shown()}")
            group.complex.setdefault(name.text, []).append((arguments, name.line))
        else:
            raise self.error(token.line, f"expected : or ( after {name.text}, found {token.shown()}")

    def arguments(self, name):
        arguments, current = [], []
        while True:
            token = self.take()
            if token is None:
                raise self.error(name.line, f"the parenthesis after {name.text} is not closed")
            if token.kind == ")":
                if current or arguments:
                    arguments.append(" ".join(current))
                return arguments, token.line
            if token.kind == ",":
                arguments.append(" ".join(current))
                current = []
            elif token.kind in ("word", "string"):
                current.append(token.text)
            else:
                raise self.error(token.line, f"unexpected {token.shown()} in the arguments of {name.text}")


def read_liberty(path):
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except OSError as error:
        raise Failure(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError as error:
        raise Failure(f"cannot read {path}: {error}")
    return Parser(tokenize(text, path), path).library()


# liberty figures

def number(text, path, line, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise Failure(f"{path}:{line}: {what} {text} is not a number")
    if not math.isfinite(value):
        raise Failure(f"{path}:{line}: {what} {text} is not a finite number")
    return value


def simple_number(group, name, path):
    entry = group.simple.get(name)
    if entry is None:
        return None
    return number(entry[0], path, entry[1], name)


def number_list(arguments, path, line, what):
    values = []
    for argument in arguments:
        values.extend(number(word, path, line, what) for word in re.split(r"[,\s]+", argument.strip()) if word)
    return values


def unit(text, units, path, what):
    match = re.fullmatch(r"\s*([0-9.]+)\s*([a-zA-Z]+)\s*", text or "")
    if not match or match.group(2).lower() not in units:
        raise Failure(f"{path}: {what} {text!r} is not a unit this datasheet knows")
    return float(match.group(1)) * units[match.group(2).lower()]


class Units:
    def __init__(self, library, path):
        entry = library.complex.get("capacitive_load_unit")
        if not entry or len(entry[-1][0]) != 2:
            raise Failure(f"{path}: the library has no capacitive_load_unit (N, UNIT)")
        amount, name = entry[-1][0]
        self.time_ns = unit(library.value("time_unit"), TIME_UNITS, path, "time_unit")
        self.capacitance_pf = unit(amount + name, CAPACITANCE_UNITS, path, "capacitive_load_unit")
        self.leakage_pw = unit(library.value("leakage_power_unit"), POWER_UNITS, path, "leakage_power_unit")
        voltage_v = unit(library.value("voltage_unit") or "1V", VOLTAGE_UNITS, path, "voltage_unit")
        # internal energy is in capacitance times voltage squared
        self.energy_pj = self.capacitance_pf * voltage_v ** 2


class Figure:
    def __init__(self, value, exact):
        self.value = value
        self.exact = exact


class Axis:
    def __init__(self, index, point, path, line, what):
        self.size = len(index)
        for position, value in enumerate(index):
            if math.isclose(value, point, rel_tol=1e-6, abs_tol=1e-12):
                self.weights = [(position, 1.0)]
                self.exact = True
                return
        for position in range(len(index) - 1):
            low, high = index[position], index[position + 1]
            if low < point < high:
                share = (point - low) / (high - low)
                self.weights = [(position, 1.0 - share), (position + 1, share)]
                self.exact = False
                return
        raise Failure(f"{path}:{line}: {what} {point:g} lies outside the table's index {index[0]:g} to {index[-1]:g}")


class Single:
    size = 1
    weights = [(0, 1.0)]
    exact = True


class Lookup:
    def __init__(self, library, path, units):
        self.path = path
        self.templates = {}
        for kind in ("lu_table_template", "power_lut_template"):
            for template in library.children(kind):
                self.templates[template.name()] = template
        self.slew = SLEW_NS / units.time_ns
        self.load = LOAD_PF / units.capacitance_pf

    def at_point(self, table):
        path = self.path
        template_name = table.name()
        if template_name == "scalar":
            values = number_list(table.complex.get("values", [([], table.line)])[-1][0], path, table.line, "value")
            if len(values) != 1:
                raise Failure(f"{path}:{table.line}: a scalar table holds {len(values)} values")
            return Figure(values[0], True)
        template = self.templates.get(template_name)
        if template is None:
            raise Failure(f"{path}:{table.line}: table {table.kind} names template {template_name!r}, "
                          "which the library does not define")

        # axes, from the table or else from its template
        axes = []
        for number_of_axis in (1, 2):
            variable = template.value(f"variable_{number_of_axis}")
            if variable is None:
                continue
            source = table if f"index_{number_of_axis}" in table.complex else template
            entries = source.complex.get(f"index_{number_of_axis}")
            if not entries:
                raise Failure(f"{path}:{table.line}: table {table.kind} has no index_{number_of_axis}")
            index = number_list(entries[-1][0], path, entries[-1][1], f"index_{number_of_axis}")
            if not index or any(low >= high for low, high in zip(index, index[1:])):
                raise Failure(f"{path}:{entries[-1][1]}: index_{number_of_axis} does not rise")
            if variable in SLEW_VARIABLES:
                axes.append(Axis(index, self.slew, path, table.line, "slew"))
            elif variable in LOAD_VARIABLES:
                axes.append(Axis(index, self.load, path, table.line, "load"))
            else:
                raise Failure(f"{path}:{template.line}: template {template_name} has variable {variable}, "
                              "which is neither an input slew nor an output load")
        if not axes:
            raise Failure(f"{path}:{template.line}: template {template_name} has no variable_1")
        if len(axes) == 1:
            axes.append(Single())
        first, second = axes

        # values, one row for each point of index_1
        entries = table.complex.get("values")
        if not entries:
            raise Failure(f"{path}:{table.line}: table {table.kind} has no values")
        arguments, line = entries[-1]
        rows = [number_list([argument], path, line, "value") for argument in arguments]
        if isinstance(second, Single):
            rows = [[value] for row in rows for value in row]
        if len(rows) != first.size or any(len(row) != second.size for row in rows):
            raise Failure(f"{path}:{line}: table {table.kind} does not have {first.size} rows of {second.size} values")
        value = sum(rows[i][j] * share_i * share_j for i, share_i in first.weights for j, share_j in second.weights)
        return Figure(value, first.exact and second.exact)


def is_constraint(timing):
    kind = timing.value("timing_type") or "combinational"
    return kind.startswith(CONSTRAINT_TYPES)


def related_pins(group):
    return (group.value("related_pin") or "").split()


def scaled(figure, factor):
    return Figure(figure.value * factor, figure.exact) if figure else None


def largest(figures):
    figures = [figure for figure in figures if figure is not None]
    return max(figures, key=lambda figure: figure.value) if figures else None


class Pin:
    def __init__(self, name, direction, capacitance, function):
        self.name = name
        self.direction = direction
        self.capacitance = capacitance
        self.function = function


class Output:
    def __init__(self):
        self.clock_rise = None
        self.clock_fall = None
        self.data = None
        self.data_arc = ""
        self.energy = None


class Corner:
    def __init__(self, path, cell_name):
        library = read_liberty(path)
        units = Units(library, path)
        lookup = Lookup(library, path, units)
        self.path = path
        self.library = library.name()
        conditions = (library.children("operating_conditions") or [library])[0]
        self.voltage = simple_number(library, "nom_voltage", path) or simple_number(conditions, "voltage", path)
        self.temperature = simple_number(library, "nom_temperature", path)
        if self.temperature is None:
            self.temperature = simple_number(conditions, "temperature", path)

        cells = library.children("cell")
        found = [cell for cell in cells if cell.name() == cell_name]
        if not found:
            held = ", ".join(cell.name() for cell in cells) or "no cell"
            raise Failure(f"{path}: there is no cell {cell_name} in library {self.library}, which holds {held}")
        cell = found[0]
        self.area = simple_number(cell, "area", path)
        if self.area is None:
            raise Failure(f"{path}:{cell.line}: cell {cell_name} has no area")

        # pins
        self.pins = []
        for group in cell.children("pg_pin"):
            self.pins.append(Pin(group.name(), "supply", None, group.value("pg_type") or ""))
        clock_pins = []
        for group in cell.children("pin"):
            direction = group.value("direction")
            if direction is None:
                raise Failure(f"{path}:{group.line}: pin {group.name()} has no direction")
            capacitance = simple_number(group, "capacitance", path)
            # a pin named CLK is the clock even where the Liberty does not flag it
            if (group.value("clock") or "").lower() == "true" or group.name() == "CLK":
                clock_pins.append(group.name())
            self.pins.append(Pin(group.name(), direction,
                                 None if capacitance is None else capacitance * units.capacitance_pf * 1e3,
                                 group.value("function") or ""))
        if not clock_pins:
            raise Failure(f"{path}:{cell.line}: cell {cell_name} has no pin CLK and no pin with clock : true")

        # delays and energy of each output, in ps and fJ
        self.outputs = {}
        picoseconds = units.time_ns * 1e3
        for group in cell.children("pin"):
            if group.value("direction") != "output":
                continue
            output = Output()
            for timing in group.children("timing"):
                if is_constraint(timing):
                    continue
                tables = {table.kind: table for table in timing.groups}
                rise = scaled(lookup.at_point(tables["cell_rise"]), picoseconds) if "cell_rise" in tables else None
                fall = scaled(lookup.at_point(tables["cell_fall"]), picoseconds) if "cell_fall" in tables else None
                for related in related_pins(timing):
                    if related in clock_pins:
                        output.clock_rise = largest([output.clock_rise, rise])
                        output.clock_fall = largest([output.clock_fall, fall])
                        continue
                    for edge, figure in (("rise", rise), ("fall", fall)):
                        if figure is not None and (output.data is None or figure.value > output.data.value):
                            output.data = figure
                            output.data_arc = f"{related}, {edge}"
            for power in group.children("internal_power"):
                if not set(related_pins(power)) & set(clock_pins):
                    continue
                tables = {table.kind: table for table in power.groups}
                if "rise_power" in tables and "fall_power" in tables:
                    rise = lookup.at_point(tables["rise_power"])
                    fall = lookup.at_point(tables["fall_power"])
                    energy = Figure((rise.value + fall.value) * units.energy_pj * 1e3, rise.exact and fall.exact)
                    output.energy = largest([output.energy, energy])
            self.outputs[group.name()] = output

        # leakage, in pW
        self.leakage = []
        for group in cell.children("leakage_power"):
            value = simple_number(group, "value", path)
            if value is None:
                raise Failure(f"{path}:{group.line}: leakage_power has no value")
            self.leakage.append((group.value("when") or "", value * units.leakage_pw))
        total = simple_number(cell, "cell_leakage_power", path)
        self.cell_leakage = None if total is None else total * units.leakage_pw


# sign-off report

def shape_error(path, message):
    return Failure(f"{path} is not a sign-off report: {message}")


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def read_report(path):
    if not os.path.exists(path):
        return None
    try:
        with open(path, encoding="utf-8") as stream:
            report = json.load(stream)
    except json.JSONDecodeError as error:
        raise shape_error(path, f"line {error.lineno}: {error.msg}")
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"cannot read {path}: {error}")

    if not isinstance(report, dict):
        raise shape_error(path, "it holds no object")
    for key, kind, words in (("version", str, "a string"), ("name", str, "a string"), ("verdict", str, "a string"),
                             ("not_run", list, "a list"), ("figures", dict, "an object"), ("checks", dict, "an object")):
        if not isinstance(report.get(key), kind):
            raise shape_error(path, f"{key} is missing or is not {words}")
    if report["verdict"] not in VERDICTS:
        raise shape_error(path, f"verdict {report['verdict']!r} is none of {', '.join(sorted(VERDICTS))}")
    if not all(isinstance(name, str) for name in report["not_run"]):
        raise shape_error(path, "not_run holds something other than check names")
    for name, value in report["figures"].items():
        if not is_number(value):
            raise shape_error(path, f"figure {name} is not a number")
    for name, check in report["checks"].items():
        if not isinstance(check, dict) or not isinstance(check.get("status"), str):
            raise shape_error(path, f"check {name} has no status")
        if not isinstance(check.get("items", []), list) or not isinstance(check.get("figures", {}), dict):
            raise shape_error(path, f"check {name} has items or figures of the wrong kind")
        for item in check.get("items", []):
            if not isinstance(item, dict) or not all(isinstance(item.get(key), str) for key in ("name", "status", "text")):
                raise shape_error(path, f"an item of check {name} lacks a name, status or text")
        for figure_name, figure in check.get("figures", {}).items():
            if not isinstance(figure, dict) or not is_number(figure.get("value")):
                raise shape_error(path, f"figure {figure_name} of check {name} has no value")
    return report


# the last line of signoff run, as it prints it
def verdict_line(report):
    def named(*states):
        return [name for name, check in report["checks"].items() if check["status"] in states]

    verdict = report["verdict"]
    failed, still_open, passed = named("fail", "error"), named("open"), named("pass")
    first = f"{len(passed)} passed"
    if verdict == "FAIL" and not passed and not failed:
        first += ", and a run that judges nothing fails"
    parts = [first] + [f"{words}: {', '.join(names)}" for words, names in (
        ("failed", failed), ("open", still_open), ("not applicable", named("n/a")), ("not run", report["not_run"]))
        if names]
    status = "" if verdict == "PASS" else " (not signed off)"
    return f"SIGNOFF {verdict} {report['name']}{status}: {'; '.join(parts)}"


def load_configuration(path, seen=()):
    if path in seen:
        raise Failure(f"{path} includes itself")
    try:
        with open(path, "rb") as stream:
            configuration = tomllib.load(stream)
    except OSError as error:
        raise Failure(f"cannot read the sign-off configuration {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise Failure(f"{path}: {error}")
    benches = list(configuration.get("bench", []))
    specs = list(configuration.get("spec", []))
    included = configuration.get("include", [])
    for child in [included] if isinstance(included, str) else included:
        more_benches, more_specs = load_configuration(child, (*seen, path))
        benches += more_benches
        specs += more_specs
    return benches, specs


# a bench is the cell's when its deck instantiates the cell or it is run for the cell
def cell_benches(configuration, cell):
    benches, specs = load_configuration(configuration)
    names = []
    for bench in benches:
        if bench.get("cell") == cell:
            names.append(bench["name"])
        elif "deck" in bench:
            try:
                with open(bench["deck"], encoding="utf-8") as stream:
                    deck = stream.read()
            except OSError as error:
                raise Failure(f"cannot read {bench['deck']}, the deck of bench {bench.get('name')}: {error.strerror}")
            if re.search(rf"(?<![\w.]){re.escape(cell)}(?![\w.])", deck):
                names.append(bench["name"])
    rows = [spec["name"] for spec in specs if str(spec.get("figure", "")).split(".")[0] in [cell, *names]]
    return names, rows


def cell_figures(report, cell, benches, rows):
    chosen = []
    for name, value in report["figures"].items():
        parts = name.split(".")
        mentioned = cell in parts or any(bench in parts for bench in benches)
        spec_row = parts[0] == "spec" and len(parts) > 1 and parts[1] in rows
        if not (mentioned or spec_row):
            continue
        check = next((check_name for check_name, result in report["checks"].items()
                      if name in result.get("figures", {})), "")
        detail = ""
        if spec_row:
            item = next((item for item in report["checks"].get("spec", {}).get("items", [])
                         if item["name"] == parts[1]), None)
            if item:
                detail = f"{item['status']}: {item['text']}"
        chosen.append((name, value, check, detail))
    return chosen


# page

def plain(value, decimals):
    return f"{value:.{decimals}f}"


def marked(figure, decimals):
    if figure is None:
        return ""
    return plain(figure.value, decimals) + ("" if figure.exact else "*")


def leakage_text(value):
    if value is None:
        return ""
    if abs(value) >= 100:
        return plain(value, 0)
    return plain(value, 1 if abs(value) >= 10 else 2)


def spaced(expression):
    return re.sub(r"\s*([&|^])\s*", r" \1 ", expression).strip()


def escaped(text):
    return text.replace("&", "&amp;").replace("<", "&lt;").replace(">", "&gt;")


class Page:
    def __init__(self, size):
        self.size = size
        self.body = ParagraphStyle("body", fontName="Helvetica", fontSize=size, leading=size * 1.25,
                                   alignment=TA_LEFT)
        self.small = ParagraphStyle("small", parent=self.body, fontSize=size * 0.9, leading=size * 1.12)
        self.bold = ParagraphStyle("bold", parent=self.small, fontName="Helvetica-Bold")
        self.mono = ParagraphStyle("mono", parent=self.small, fontName="Courier")
        self.heading = ParagraphStyle("heading", parent=self.body, fontName="Helvetica-Bold",
                                      fontSize=size * 1.3, leading=size * 1.6, spaceBefore=size * 0.8,
                                      spaceAfter=size * 0.3)
        self.title = ParagraphStyle("title", parent=self.body, fontName="Helvetica-Bold",
                                    fontSize=size * 2.4, leading=size * 2.8)

    def cell(self, text, style=None):
        return Paragraph(escaped(str(text)), style or self.small)

    def table(self, headers, rows, widths, spans=()):
        data = [[self.cell(text, self.bold) for text in header] for header in headers]
        data += [[self.cell(text) if isinstance(text, str) else text for text in row] for row in rows]
        padding = self.size * 0.25
        style = [
            ("VALIGN", (0, 0), (-1, -1), "BOTTOM"),
            ("VALIGN", (0, len(headers)), (-1, -1), "TOP"),
            ("LINEBELOW", (0, len(headers) - 1), (-1, len(headers) - 1), 0.6, colors.black),
            ("LINEBELOW", (0, len(headers)), (-1, -1), 0.25, colors.lightgrey),
            ("TOPPADDING", (0, 0), (-1, -1), padding),
            ("BOTTOMPADDING", (0, 0), (-1, -1), padding),
            ("LEFTPADDING", (0, 0), (-1, -1), padding * 1.5),
            ("RIGHTPADDING", (0, 0), (-1, -1), padding * 1.5),
        ]
        style += [("SPAN", first, last) for first, last in spans]
        table = Table(data, colWidths=widths, hAlign="LEFT")
        table.setStyle(TableStyle(style))
        return table


# typ for weftpad_typ_1p20V_25C, when the libraries differ in that word
def corner_labels(corners):
    names = [corner.library for corner in corners]
    prefix = os.path.commonprefix(names)
    prefix = prefix[:prefix.rfind("_") + 1]
    labels = [name[len(prefix):].split("_")[0] for name in names]
    if len(names) < 2 or not all(labels) or len(set(labels)) != len(labels):
        return names
    return labels


def story(page, cell, corners, labels, report, report_path, figures, picture, width):
    flowables = []
    first = corners[0]

    # title and conditions
    flowables.append(Paragraph(escaped(cell), page.title))
    flowables.append(Paragraph(escaped(f"Area {first.area:g} \u00b5m\u00b2, from the Liberty of library "
                                       f"{first.library}."), page.body))
    for corner, label in zip(corners, labels):
        conditions = []
        if corner.voltage is not None:
            conditions.append(f"{corner.voltage:.2f} V")
        if corner.temperature is not None:
            conditions.append(f"{corner.temperature:g} \u00b0C")
        flowables.append(Paragraph(escaped(f"Corner {label} is library {corner.library} at {' and '.join(conditions)}, "
                                           f"from {corner.path}."), page.small))

    # layout
    flowables.append(Paragraph("Layout", page.heading))
    image_width, image_height = ImageReader(picture).getSize()
    shown_width = width
    shown_height = width * image_height / image_width
    limit = page.size * 24
    if shown_height > limit:
        shown_width, shown_height = shown_width * limit / shown_height, limit
    flowables.append(Image(picture, width=shown_width, height=shown_height, hAlign="LEFT"))

    # pins and leakage side by side
    pin_rows = []
    for pin in first.pins:
        capacitances = []
        for corner in corners:
            match = next((other for other in corner.pins if other.name == pin.name), None)
            capacitances.append("" if match is None or match.capacitance is None else plain(match.capacitance, 2))
        pin_rows.append([pin.name, pin.direction, *capacitances, page.cell(spaced(pin.function))])
    left = width * 0.56
    right = width - left - page.size
    pin_widths = [left * 0.16, left * 0.16] + [left * 0.14] * len(corners)
    pin_widths.append(left - sum(pin_widths))
    last = len(corners) + 1
    pins = page.table([["Pin", "Direction", "Capacitance (fF)", *[""] * (len(corners) - 1), "Function"],
                       ["", "", *labels, ""]], pin_rows, pin_widths,
                      [((0, 0), (0, 1)), ((1, 0), (1, 1)), ((2, 0), (last, 0)), ((last + 1, 0), (last + 1, 1))])

    states = []
    for corner in corners:
        for when, _ in corner.leakage:
            if when not in states:
                states.append(when)
    leakage_rows = []
    for when in states:
        values = [leakage_text(dict(corner.leakage).get(when)) for corner in corners]
        leakage_rows.append([page.cell(spaced(when) or "any"), *values])
    leakage_rows.append([page.cell("cell_leakage_power"), *[leakage_text(corner.cell_leakage) for corner in corners]])
    value_width = right * 0.2
    leakage = page.table([["State", *[f"{label} (pW)" for label in labels]]], leakage_rows,
                         [right - value_width * len(corners)] + [value_width] * len(corners))

    flowables.append(Table([[Paragraph("Pins", page.heading), Paragraph("Leakage", page.heading)],
                            [pins, leakage]],
                           colWidths=[left + page.size, right], hAlign="LEFT",
                           style=[("VALIGN", (0, 0), (-1, -1), "TOP"),
                                  ("LEFTPADDING", (0, 0), (-1, -1), 0), ("RIGHTPADDING", (0, 0), (-1, -1), 0),
                                  ("TOPPADDING", (0, 0), (-1, -1), 0), ("BOTTOMPADDING", (0, 0), (-1, -1), 0)]))

    # timing and energy
    flowables.append(Paragraph("Timing and switching energy", page.heading))
    flowables.append(Paragraph(escaped(
        f"Each figure is taken at an input slew of {SLEW_NS * 1e3:g} ps and an output load of {LOAD_PF * 1e3:g} fF. "
        "The switching energy is the rise and fall energy of the CLK arc added together."), page.small))
    flowables.append(Spacer(1, page.size * 0.4))
    timing_rows = []
    interpolated = False
    for name in first.outputs:
        for number_of_corner, (corner, label) in enumerate(zip(corners, labels)):
            output = corner.outputs.get(name, Output())
            figures_of_row = [output.clock_rise, output.clock_fall, output.data, output.energy]
            interpolated |= any(figure is not None and not figure.exact for figure in figures_of_row)
            timing_rows.append([name if number_of_corner == 0 else "", label,
                                marked(output.clock_rise, 1), marked(output.clock_fall, 1),
                                marked(output.data, 1), output.data_arc, marked(output.energy, 2)])
    timing_widths = [width * share for share in (0.1, 0.12, 0.14, 0.14, 0.17, 0.18, 0.15)]
    flowables.append(page.table([["Output", "Corner", "CLK rise (ps)", "CLK fall (ps)", "Slowest data arc (ps)",
                                  "Data pin, output edge", "Energy (fJ)"]], timing_rows, timing_widths))
    if interpolated:
        flowables.append(Spacer(1, page.size * 0.3))
        flowables.append(Paragraph("* The table has no entry at this slew and load, and the figure is "
                                   "interpolated between its neighbours.", page.small))

    # sign-off
    flowables.append(Paragraph("Sign-off", page.heading))
    if report is None:
        flowables.append(Paragraph(escaped(f"No sign-off report was found at {report_path}."), page.body))
        return flowables
    flowables.append(Paragraph(escaped(verdict_line(report)), page.mono))
    flowables.append(Spacer(1, page.size * 0.3))
    flowables.append(Paragraph(escaped(f"From {report_path}, written by signoff {report['version']}."), page.small))
    flowables.append(Spacer(1, page.size * 0.4))
    if not figures:
        flowables.append(Paragraph(escaped(f"The report holds no figure of {cell} or of its benches."), page.body))
        return flowables
    figure_rows = [[name, f"{value:.5g}", check, page.cell(detail)] for name, value, check, detail in figures]
    figure_widths = [width * 0.26, width * 0.12, width * 0.1]
    figure_widths.append(width - sum(figure_widths))
    flowables.append(page.table([["Figure", "Value", "Check", "Detail"]], figure_rows, figure_widths))
    return flowables


def render(cell, corners, report, report_path, figures, picture):
    labels = corner_labels(corners)
    width = A4[0] - 2 * MARGIN
    for size in FONT_SIZES:
        page = Page(size)
        buffer = io.BytesIO()
        document = SimpleDocTemplate(buffer, pagesize=A4, leftMargin=MARGIN, rightMargin=MARGIN, topMargin=MARGIN,
                                     bottomMargin=MARGIN, title=f"{cell} datasheet", invariant=1)
        try:
            document.build(story(page, cell, corners, labels, report, report_path, figures, picture, width))
        except LayoutError:
            continue
        if document.page == 1:
            return buffer.getvalue()
    raise Failure(f"the datasheet of {cell} does not fit on one page, even at {FONT_SIZES[-1]:g} pt")


def arguments():
    parser = argparse.ArgumentParser(prog="datasheet.py", description="writes a cell's one-page datasheet")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--liberty", action="append", required=True,
                        help="a Liberty file of one corner; give one for each corner, typical first")
    parser.add_argument("--report", required=True, help="sign-off's report.json, which may be missing")
    parser.add_argument("--config", required=True, help="the sign-off configuration that names the benches")
    parser.add_argument("--picture", required=True, help="the layout picture, a PNG")
    parser.add_argument("--output", required=True, help="the PDF to write")
    return parser.parse_args()


def main():
    options = arguments()
    try:
        corners = [Corner(path, options.cell) for path in options.liberty]
        names = [pin.name for pin in corners[0].pins]
        for corner in corners[1:]:
            if [pin.name for pin in corner.pins] != names:
                raise Failure(f"the pins of {options.cell} differ between {corners[0].path} and {corner.path}")
        report = read_report(options.report)
        figures = []
        if report is not None:
            benches, rows = cell_benches(options.config, options.cell)
            figures = cell_figures(report, options.cell, benches, rows)
        if not os.path.isfile(options.picture):
            raise Failure(f"there is no layout picture {options.picture}")
        try:
            ImageReader(options.picture).getSize()
        except Exception as error:
            raise Failure(f"cannot read the layout picture {options.picture}: {error}")
        pdf = render(options.cell, corners, report, options.report, figures, options.picture)
        folder = os.path.dirname(options.output)
        if folder:
            os.makedirs(folder, exist_ok=True)
        with open(options.output, "wb") as stream:
            stream.write(pdf)
    except Failure as failure:
        print(f"datasheet: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
