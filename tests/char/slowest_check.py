import argparse
import json
import math
import os
import re
import sys

from simulation import CORNERS, CheckError, corner_named, deck_text, number, parse_when, ramps, read_cell, \
    read_pending, read_text, run_all, run_deck

RELATIVE = 0.05
ABSOLUTE_PS = 2.0
# the characteriser's state must be this much slower than sign-off's, beyond the noise of two decks
SLOWER = 0.01
# a stated percentage is rounded, and so are the two figures that it compares
PERCENT_ROUNDING = 0.5

CLOCK_EDGE = 0.2e-9
DATA_CLOCK_EDGE = 0.1e-9

# A data arc's input rises only once the side state has evaluated. A side state that raises a carry through
# the propagate chain is still evaluating when the characteriser's decks let the input rise, 0.5 ns after CLK
# (0.8 ns at the slow corner).
SIDE_EVALUATE = {"typ_1p20V_25C": 2.0e-9, "slow_1p08V_125C": 3.0e-9}

# each edge is followed by the ramp, the corner's wait and 40 ns per pF of load
WAIT = {"typ_1p20V_25C": 2.5e-9, "slow_1p08V_125C": 5.0e-9}
WAIT_PER_FARAD = 40e-9 / 1e-12

NUMBER = r"([0-9]+(?:\.[0-9]+)?(?:[eE][+-]?[0-9]+)?)"
ITEM_NAME = re.compile(r"([A-Za-z0-9_]+)/([A-Za-z0-9_]+)/(delay|slew)/([A-Za-z0-9_]+)-([A-Za-z0-9_]+)/(rise|fall)")
ITEM_TEXT = re.compile(
    rf"the table gives {NUMBER} ps at slew {NUMBER} ps \(a straight ramp\), load {NUMBER} fF; "
    rf"ngspice {NUMBER} ps \(([+-]){NUMBER}%, allowed {NUMBER} ps\) from (.+?)(?:, the slowest side state)?")
LEVEL = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=([01])")
SEARCH_POINT = re.compile(rf"{NUMBER}ns_{NUMBER}pF")


class Item:
    def __init__(self, name):
        self.name = name
        self.cell = self.corner = self.kind = self.source = self.output = self.edge = None
        self.table = self.slew = self.load = self.signoff = self.percent = self.allowed = None
        self.state = {}
        self.slowest = {}

    def arc(self):
        return f"{self.source}-{self.output}"


def signoff_state(text, name):
    state = {}
    for word in text.split():
        match = LEVEL.fullmatch(word)
        if not match or match.group(1) in state:
            raise CheckError(f"{name}: '{text}' is no state of one level for each pin")
        state[match.group(1)] = match.group(2) == "1"
    if not state:
        raise CheckError(f"{name}: no state after 'from'")
    return state


def parse_item(name, text):
    item = Item(name)
    parts = name.split("/")
    if len(parts) > 2 and parts[2] not in ("delay", "slew"):
        raise CheckError(f"{name}: a failed {parts[2]} item, where only delay and slew items are explained")
    match = ITEM_NAME.fullmatch(name)
    if not match:
        raise CheckError(f"{name}: no name of the form CELL/CORNER/KIND/INPUT-OUTPUT/EDGE")
    item.cell, item.corner, item.kind, item.source, item.output, item.edge = match.groups()
    if item.corner not in CORNERS:
        raise CheckError(f"{name}: no corner {item.corner}")

    match = ITEM_TEXT.fullmatch(text)
    if not match:
        raise CheckError(f"{name}: the text '{text}' cannot be read")
    table, slew, load, signoff, sign, percent, allowed, state = match.groups()
    item.table, item.slew, item.load, item.signoff, item.allowed = (
        float(value) for value in (table, slew, load, signoff, allowed))
    item.percent = float(percent) * (-1 if sign == "-" else 1)
    if not all(math.isfinite(value) and value > 0 for value in (item.slew, item.load, item.signoff)):
        raise CheckError(f"{name}: the slew, load and ngspice figure must be positive")
    stated = (item.table - item.signoff) / item.signoff * 100
    if abs(stated - item.percent) > PERCENT_ROUNDING:
        raise CheckError(f"{name}: {item.percent:+.1f}% is not the difference of {table} ps from {signoff} ps")
    item.state = signoff_state(state, name)
    return item


def read_report(path):
    text = read_text(path)
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise CheckError(f"{path}: no JSON ({error.msg} at line {error.lineno})")
    try:
        project = report["name"]
        entries = report["checks"]["arcs"]["items"]
        failed = [(entry["name"], entry["text"]) for entry in entries if entry["status"] == "fail"]
    except (KeyError, TypeError):
        raise CheckError(f"{path}: no checks.arcs.items with a name, status and text for each")
    if not isinstance(project, str) or not all(isinstance(word, str) for pair in failed for word in pair):
        raise CheckError(f"{path}: a name or text that is not a string")
    return project, failed


# The characteriser lists the slowest state of each table at each of its search points, and a table is the
# largest over those states, so each key holds every different state once.
def read_slowest(path):
    lines = read_text(path).splitlines()
    if not lines or not lines[0].startswith("#"):
        raise CheckError(f"{path}: the first line is not a comment")
    states, points = {}, set()
    for number_of_line, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        where = f"{path}:{number_of_line}"
        words = line.split()
        if len(words) != 6:
            raise CheckError(f"{where}: {len(words)} words, not CELL ARC EDGE KIND POINT WHEN")
        cell, arc, edge, kind, point, when = words
        if arc.count("-") != 1 or edge not in ("rise", "fall"):
            raise CheckError(f"{where}: '{arc} {edge}' is no arc INPUT-OUTPUT with an edge rise or fall")
        if kind not in ("delay", "slew"):
            raise CheckError(f"{where}: '{kind}' is no table kind delay or slew")
        if not SEARCH_POINT.fullmatch(point):
            raise CheckError(f"{where}: '{point}' is no search point SLEWns_LOADpF")
        try:
            state = parse_when(when)
        except CheckError as error:
            raise CheckError(f"{where}: {error}")
        if (cell, arc, edge, kind, point) in points:
            raise CheckError(f"{where}: {cell} {arc} {edge} {kind} at {point} a second time")
        points.add((cell, arc, edge, kind, point))
        found = states.setdefault((cell, arc, edge, kind), [])
        if state not in found:
            found.append(state)
    return states


# a delay item is timed from the delay's states and a slew item from the slew's, which may differ
def slowest_states(states, item, path):
    key = (item.cell, item.arc(), item.edge, item.kind)
    if key not in states:
        raise CheckError(f"{item.name}: {path} has no slowest state of {' '.join(key)}")
    return states[key]


# the characteriser's figure, the largest over its states, or the first failure
def largest(results, kind):
    for result in results:
        if isinstance(result, CheckError):
            return result
    return max(result[kind] for result in results)


# the data inputs' levels of a state that stands before the arc's edge and lets the arc switch its output
def arc_levels(cell, item, state, whose):
    where = f"{item.name}: {whose} state"
    if item.source not in cell.inputs or item.output not in cell.outputs:
        raise CheckError(f"{item.name}: {cell.name} has no arc {item.arc()}")
    if sorted(state) != sorted(cell.inputs):
        raise CheckError(f"{where} does not give each input of {cell.name} a level")
    clock_arc = item.source == cell.clock
    if clock_arc:
        clock = item.edge == "fall"
    elif item.edge == "rise":
        clock = True
    else:
        raise CheckError(f"{item.name}: a data arc only rises")
    if state[cell.clock] != clock:
        raise CheckError(f"{where} has {cell.clock}={int(state[cell.clock])} before the edge")
    levels = {pin: level for pin, level in state.items() if pin != cell.clock}
    if not cell.is_legal(levels):
        raise CheckError(f"{where} is not legal")
    if clock_arc:
        if not cell.output_levels(levels)[item.output]:
            raise CheckError(f"{where} leaves {item.output} low in evaluate")
        return levels
    raised = dict(levels, **{item.source: True})
    if levels[item.source] or cell.output_levels(levels)[item.output] or not cell.is_legal(raised) \
            or not cell.output_levels(raised)[item.output]:
        raise CheckError(f"{where} is no side state in which {item.source} raises {item.output}")
    return levels


class Run:
    def __init__(self, item, levels, cell):
        self.cell = cell
        self.corner = corner_named(item.corner)
        self.source = item.source
        self.output = item.output
        self.edge = item.edge
        self.slew = item.slew
        self.load = item.load
        self.levels = levels

    def key(self):
        bits = "".join("1" if self.levels[pin] else "0" for pin in self.cell.data_inputs())
        arc = f"{self.source}-{self.output}".lower()
        return f"{self.cell.name}/{self.corner.name}/{arc}_{self.edge}_{self.slew:g}ps_{self.load:g}fF_{bits}"


# the arc's delay and slew in ps, with every output loaded alike and the edges as straight ramps
def arc_times(run, folder):
    cell, corner, vdd = run.cell, run.corner, run.corner.vdd
    ramp = run.slew * 1e-12 / 0.6
    load = run.load * 1e-15
    wait = ramp + WAIT[corner.name] + WAIT_PER_FARAD * load
    sources = {pin: number(vdd if run.levels[pin] else 0) for pin in cell.data_inputs()}

    if run.source != cell.clock:
        sources[cell.clock] = ramps(0, [(DATA_CLOCK_EDGE, vdd)])
        edge = DATA_CLOCK_EDGE + SIDE_EVALUATE[corner.name]
        sources[run.source] = ramps(0, [(edge, vdd)], ramp)
    elif run.edge == "rise":
        edge = CLOCK_EDGE
        sources[cell.clock] = ramps(0, [(edge, vdd)], ramp)
    else:
        edge = CLOCK_EDGE + wait
        sources[cell.clock] = ramps(0, [(CLOCK_EDGE, vdd), (edge, 0)], ramp)

    sense = "rise" if run.edge == "rise" else "fall"
    first, last = (0.2, 0.8) if run.edge == "rise" else (0.8, 0.2)
    source, output = run.source.lower(), run.output.lower()

    def crossing(net, share):
        return f"v({net}) val={number(share * vdd)} {sense}=1 td={number(edge)}"

    measures = [("delay", f"trig {crossing(source, 0.5)} targ {crossing(output, 0.5)}"),
                ("slew", f"trig {crossing(output, first)} targ {crossing(output, last)}")]
    title = f"{run.source} to {run.output} {run.edge} at slew {run.slew:g} ps, load {run.load:g} fF"
    text = deck_text(cell, corner, title, sources, edge + wait, measures, load)
    values = run_deck(folder, text, ["delay", "slew"])
    return {name: value * 1e12 for name, value in values.items()}


def close(value, reference):
    return abs(value - reference) <= max(RELATIVE * reference, ABSOLUTE_PS)


# the conditions that an item misses, none when sign-off's sample missed the characteriser's slower state
def unmet(item, again, slowest):
    if item.percent < 0:
        return ["table faster"]
    reasons = []
    if not close(again, item.signoff):
        reasons.append("runs differ")
    if not slowest > item.signoff * (1 + SLOWER):
        reasons.append("not slower")
    if not close(slowest, item.table):
        reasons.append("table differs")
    return reasons


def pending_mismatches(rows, project, failed, explained):
    prefix = f"{project}:arcs:"
    reasons = {}
    for identifier, reason, _ in rows:
        reasons.setdefault(identifier, []).append(reason)
    mismatches = []
    for name in sorted(explained):
        given = reasons.get(prefix + name, [])
        if not any(reason.startswith("tool:") for reason in given):
            mismatches.append(f"{name} is explained, but no row {prefix}{name} gives a reason beginning 'tool:'")
    for identifier, reason, where in rows:
        if not identifier.startswith(prefix) or not reason.startswith("tool:"):
            continue
        name = identifier[len(prefix):]
        if name not in failed:
            mismatches.append(f"{where}: {identifier} is no failed item of the arcs check")
        elif name not in explained:
            mismatches.append(f"{where}: {identifier} failed, but is not explained as a miss of sign-off's search")
    return mismatches


def main(arguments):
    parser = argparse.ArgumentParser(description="second simulation of the arcs items that sign-off's search misses")
    parser.add_argument("--report", required=True)
    parser.add_argument("--slowest", required=True)
    parser.add_argument("--netlists", required=True)
    parser.add_argument("--cells", required=True)
    parser.add_argument("--work", required=True)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--pending")
    options = parser.parse_args(arguments)

    try:
        project, failed = read_report(options.report)
        states = read_slowest(options.slowest)
        pending = read_pending(options.pending) if options.pending else None
    except CheckError as error:
        print(f"slowest_check: {error}", file=sys.stderr)
        return 1

    # every item is read before any run, so that all unreadable ones are named at once
    items, errors = [], []
    for name, text in failed:
        try:
            item = parse_item(name, text)
            item.slowest = slowest_states(states, item, options.slowest)
            items.append(item)
        except CheckError as error:
            errors.append(error)
    if not errors:
        try:
            cells = {name: read_cell(options.cells, options.netlists, name) for name in {item.cell for item in items}}
        except CheckError as error:
            errors.append(error)
    pairs = []
    for item in items if not errors else []:
        cell = cells[item.cell]
        try:
            pairs.append((Run(item, arc_levels(cell, item, item.state, "sign-off's"), cell),
                          [Run(item, arc_levels(cell, item, state, "the characteriser's"), cell)
                           for state in item.slowest]))
        except CheckError as error:
            errors.append(error)
    for error in errors:
        print(f"slowest_check: {error}", file=sys.stderr)
    if errors:
        return 1

    runs = {}
    for again_run, slowest_runs in pairs:
        for run in [again_run, *slowest_runs]:
            runs.setdefault(run.key(), run)
    keys = sorted(runs)
    results, failure = run_all(options.jobs, lambda key: arc_times(runs[key], os.path.join(options.work, key)),
                               keys)
    times = dict(zip(keys, results))

    width = max([len(item.name) for item in items] + [4]) + 2
    print(f"{'item':<{width}}{'table ps':>10}{'sign-off ps':>13}{'again ps':>10}{'characteriser ps':>18}  verdict")
    explained = []
    for item, (again_run, slowest_runs) in zip(items, pairs):
        row = f"{item.name:<{width}}{item.table:>10.1f}{item.signoff:>13.1f}"
        again = times[again_run.key()]
        slowest = largest([times[run.key()] for run in slowest_runs], item.kind)
        if isinstance(again, CheckError) or isinstance(slowest, CheckError):
            print(f"{row}{'-':>10}{'-':>18}  run failed")
            continue
        reasons = unmet(item, again[item.kind], slowest)
        if not reasons:
            explained.append(item.name)
        verdict = "explained" if not reasons else "UNEXPLAINED: " + ", ".join(reasons)
        print(f"{row}{again[item.kind]:>10.1f}{slowest:>18.1f}  {verdict}")

    status = 0 if len(explained) == len(items) else 1
    if failure:
        for result in results:
            if isinstance(result, CheckError):
                print(f"slowest_check: {result}", file=sys.stderr)
        status = 1
    if pending is not None:
        mismatches = pending_mismatches(pending, project, {item.name for item in items}, set(explained))
        for mismatch in mismatches:
            print(f"slowest_check: {mismatch}", file=sys.stderr)
        if mismatches:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
