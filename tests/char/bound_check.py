import argparse
import itertools
import math
import os
import sys
import time

from simulation import CORNERS, CheckError, corner_named, corner_of, deck_text, numbers, read_cell, read_liberty, \
    read_pending, read_text, run_all, run_ngspice

RELATIVE = 0.05
ABSOLUTE_PS = 2.0

CYCLES_PER_DECK = 64
STEP = 20e-12

# Into a load under 8 fF the edges last under 100 ps, and with the default truncation tolerance ngspice takes
# steps of up to 20 ps along them, which moves a slew by up to 5 ps. There the tolerance is cut, so that the
# steps along each edge are a few ps.
FINE_BELOW_PF = 0.008
FINE_TRTOL = 0.03

# The data inputs change this long before CLK starts to rise, late in the precharge, with edges of their own.
LEAD = 0.3e-9
INPUT_RAMP = 20e-12

# the ramp of CLK in the cycles of the data arcs, a slew of 0.07 ns
DATA_CLOCK_RAMP = 0.07e-9 / 0.6

# Each phase of a cycle lasts its ramp, the corner's wait and a time per pF of load. The settle lets the side
# state of a data arc evaluate, the longest carry chain included, before the input rises.
WAITS = {
    "typ_1p20V_25C": {"precharge": 0.6e-9, "settle": 1.1e-9, "evaluate": 1.2e-9},
    "slow_1p08V_125C": {"precharge": 1.0e-9, "settle": 1.8e-9, "evaluate": 2.0e-9},
}
PER_PICOFARAD = {"precharge": 25e-9, "settle": 20e-9, "evaluate": 40e-9}

TABLES = {("delay", "rise"): "cell_rise", ("slew", "rise"): "rise_transition",
          ("delay", "fall"): "cell_fall", ("slew", "fall"): "fall_transition"}


# the six digits of simulation.number would move the edges of a long transient by up to 50 ps
def exact(value):
    return f"{value:.12g}"


# At a clock point only the arcs from the clock are timed.
class Point:
    def __init__(self, slew_ns, load_pf, clock_only=False):
        if not all(math.isfinite(value) and value > 0 for value in (slew_ns, load_pf)):
            raise CheckError(f"the point {slew_ns:g} ns {load_pf:g} pF needs a positive slew and load")
        self.slew_ns = slew_ns
        self.load_pf = load_pf
        self.clock_only = clock_only

    def name(self):
        return f"{self.slew_ns:g}ns_{self.load_pf:g}pF"

    def ramp(self):
        return self.slew_ns * 1e-9 / 0.6

    def truncation(self):
        return FINE_TRTOL if self.load_pf < FINE_BELOW_PF else None


# states and cycles

def legal_states(cell):
    data = cell.data_inputs()
    states = []
    for levels in itertools.product([False, True], repeat=len(data)):
        state = dict(zip(data, levels))
        if cell.is_legal(state):
            states.append(state)
    return states


class Cycle:
    def __init__(self, source, state, outputs, settled=()):
        self.source = source
        self.state = state
        self.outputs = list(outputs)
        self.settled = list(settled)


def clock_cycles(cell, states):
    cycles = []
    for state in states:
        raised = [output for output, high in cell.output_levels(state).items() if high]
        if raised:
            cycles.append(Cycle(cell.clock, state, raised))
    return cycles


# each input with every legal side state in which it raises an output, the input low in the state
def data_cycles(cell, states):
    cycles = []
    for pin in cell.data_inputs():
        for state in states:
            raised_state = dict(state, **{pin: True})
            if state[pin] or not cell.is_legal(raised_state):
                continue
            before, after = cell.output_levels(state), cell.output_levels(raised_state)
            raised = [output for output in cell.outputs if after[output] and not before[output]]
            if raised:
                cycles.append(Cycle(pin, state, raised, [output for output in cell.outputs if before[output]]))
    return cycles


# Inputs of which no legal state raises two form a group, as the characteriser forms them.
def groups_of(cell, states):
    groups = []
    for pin in cell.data_inputs():
        joined, kept = {pin}, []
        for group in groups:
            if any(not any(state[pin] and state[other] for state in states) for other in group):
                joined |= group
            else:
                kept.append(group)
        groups = kept + [joined]
    return groups


def arrived(groups, state, pin):
    return all(sum(state[other] for other in group) == 1 for group in groups if pin not in group)


def side_state_counts(cell, states, cycles):
    groups = groups_of(cell, states)
    every = sum(len(cycle.outputs) for cycle in cycles)
    searched = sum(len(cycle.outputs) for cycle in cycles if arrived(groups, cycle.state, cycle.source))
    return every, searched


def state_text(state):
    return "&".join(pin for pin, high in state.items() if high) or "none"


# decks

class Layout:
    def __init__(self, kind, corner, point):
        def wait(phase):
            return WAITS[corner.name][phase] + PER_PICOFARAD[phase] * point.load_pf

        self.ramp = point.ramp()
        self.clock_ramp = self.ramp if kind == "clock" else DATA_CLOCK_RAMP
        self.precharge = self.clock_ramp + wait("precharge") + LEAD
        self.settle = 0.0 if kind == "clock" else DATA_CLOCK_RAMP + wait("settle")
        self.evaluate = self.ramp + wait("evaluate")
        self.period = self.precharge + self.settle + self.evaluate


class Deck:
    def __init__(self, cell, corner, point, kind, index, cycles):
        self.cell = cell
        self.corner = corner
        self.point = point
        self.kind = kind
        self.index = index
        self.cycles = cycles
        self.layout = Layout(kind, corner, point)

    def folder(self, work):
        return os.path.join(work, self.corner.name, self.cell.name, self.point.name(), f"{self.kind}_{self.index}")

    # from the start of the cycle: inputs change, CLK rises, the measured edge starts, CLK falls
    def times(self, number_of_cycle):
        layout = self.layout
        start = number_of_cycle * layout.period
        rise = start + layout.precharge
        edge = rise + layout.settle
        return start + layout.precharge - LEAD, rise, edge, edge + layout.evaluate

    def stop(self):
        return len(self.cycles) * self.layout.period + self.layout.precharge

    def sources(self):
        vdd, layout = self.corner.vdd, self.layout
        waves = {pin: [(0.0, 0.0)] for pin in self.cell.inputs}

        def move(pin, start, level, ramp):
            points = waves[pin]
            if points[-1][1] == level:
                return
            if start <= points[-1][0]:
                raise CheckError(f"{self.cell.name}: edges of {pin} at {points[-1][0]:.4g} s and {start:.4g} s overlap")
            points += [(start, points[-1][1]), (start + ramp, level)]

        for number_of_cycle, cycle in enumerate(self.cycles):
            inputs, rise, edge, fall = self.times(number_of_cycle)
            for pin, high in cycle.state.items():
                move(pin, inputs, vdd if high else 0.0, INPUT_RAMP)
            move(self.cell.clock, rise, vdd, layout.clock_ramp)
            if cycle.source != self.cell.clock:
                move(cycle.source, edge, vdd, layout.ramp)
            move(self.cell.clock, fall, 0.0, layout.clock_ramp)
        return {pin: "pwl(" + " ".join(f"{exact(t)} {exact(v)}" for t, v in points) + ")"
                for pin, points in waves.items()}

    def measures(self):
        vdd = self.corner.vdd

        def crossing(net, share, sense, after):
            return f"v({net.lower()}) val={exact(share * vdd)} {sense}=1 td={exact(after)}"

        measures = []
        for number_of_cycle, cycle in enumerate(self.cycles):
            _, rise, edge, fall = self.times(number_of_cycle)
            for output in cycle.outputs:
                suffix = f"{number_of_cycle}_{output.lower()}"
                measures += [
                    (f"delay_rise_{suffix}",
                     f"trig {crossing(cycle.source, 0.5, 'rise', edge)} targ {crossing(output, 0.5, 'rise', edge)}"),
                    (f"slew_rise_{suffix}",
                     f"trig {crossing(output, 0.2, 'rise', edge)} targ {crossing(output, 0.8, 'rise', edge)}"),
                    (f"end_rise_{suffix}", f"trig at={exact(edge)} targ {crossing(output, 0.8, 'rise', edge)}")]
                if self.kind == "clock":
                    measures += [
                        (f"delay_fall_{suffix}", f"trig {crossing(self.cell.clock, 0.5, 'fall', fall)} "
                                                 f"targ {crossing(output, 0.5, 'fall', fall)}"),
                        (f"slew_fall_{suffix}",
                         f"trig {crossing(output, 0.8, 'fall', fall)} targ {crossing(output, 0.2, 'fall', fall)}")]
            for output in cycle.settled:
                measures.append((f"settle_{number_of_cycle}_{output.lower()}",
                                 f"trig at={exact(rise)} targ {crossing(output, 0.8, 'rise', rise)}"))
            for output in cycle.outputs + cycle.settled:
                measures.append((f"end_fall_{number_of_cycle}_{output.lower()}",
                                 f"trig at={exact(fall)} targ {crossing(output, 0.2, 'fall', fall)}"))
        return measures

    def text(self):
        title = f"{self.kind} cycles {self.index} at {self.point.slew_ns:g} ns, {self.point.load_pf:g} pF"
        return deck_text(self.cell, self.corner, title, self.sources(), self.stop(), self.measures(),
                         self.point.load_pf * 1e-12, STEP, self.point.truncation())


def cycles_at(point, clock, data):
    return clock if point.clock_only else clock + data


def decks_of(cell, corner, point, kind, cycles):
    return [Deck(cell, corner, point, kind, index, cycles[first:first + CYCLES_PER_DECK])
            for index, first in enumerate(range(0, len(cycles), CYCLES_PER_DECK))]


# results

def read_results(path, names):
    wanted = set(names)
    values = {}
    for number_of_line, line in enumerate(read_text(path).splitlines(), 1):
        where = f"{path}:{number_of_line}"
        words = line.split()
        # a measurement that ngspice could not make is echoed without its value
        if len(words) == 1 and words[0] in wanted:
            raise CheckError(f"{where}: ngspice could not measure {words[0]}")
        if len(words) != 2:
            raise CheckError(f"{where}: '{line}' is no line NAME VALUE")
        name, text = words
        if name not in wanted:
            raise CheckError(f"{where}: {name} is no measurement of the deck")
        if name in values:
            raise CheckError(f"{where}: {name} a second time")
        try:
            value = float(text)
        except ValueError:
            raise CheckError(f"{where}: '{text}' is not a number")
        if not math.isfinite(value):
            raise CheckError(f"{where}: {name} is {text}")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        more = f" and {len(missing) - 1} more" if len(missing) > 1 else ""
        raise CheckError(f"{path}: no result {missing[0]}{more}")
    return values


# Each cycle's figures in ps, by (output, edge, kind). An edge that ends after its cycle's window would be timed
# from the wrong cycle, and a side state that has not evaluated when the input rises disturbs the arc.
def cycle_figures(deck, values, where):
    layout = deck.layout
    windows = {"end_rise": layout.evaluate, "settle": layout.settle, "end_fall": layout.precharge - LEAD}
    edges = ["rise", "fall"] if deck.kind == "clock" else ["rise"]
    figures = []
    for number_of_cycle, cycle in enumerate(deck.cycles):
        ends = [("end_rise", output) for output in cycle.outputs] + [("settle", output) for output in cycle.settled] \
            + [("end_fall", output) for output in cycle.outputs + cycle.settled]
        for name, output in ends:
            end = values[f"{name}_{number_of_cycle}_{output.lower()}"]
            if end > windows[name]:
                edge = "fall" if name == "end_fall" else "rise"
                raise CheckError(f"{where}: cycle {number_of_cycle} ({cycle.source} from {state_text(cycle.state)}): "
                                 f"the {edge} of {output} ends {end * 1e12:.1f} ps into its window of "
                                 f"{windows[name] * 1e12:.1f} ps")
        found = {}
        for output in cycle.outputs:
            for edge in edges:
                for kind in ("delay", "slew"):
                    found[(output, edge, kind)] = values[f"{kind}_{edge}_{number_of_cycle}_{output.lower()}"] * 1e12
        figures.append(found)
    return figures


# Liberty tables

def check_units(library, path):
    if library.attributes.get("time_unit") != "1ns" or library.complex.get("capacitive_load_unit") != [["1", "pf"]]:
        raise CheckError(f"{path}: the tables are not in ns and pF")


def index_of(table, name, value, where):
    if len(table.complex.get(name, [])) != 1 or len(table.complex[name][0]) != 1:
        raise CheckError(f"{where}: no single {name}")
    index = numbers(table.complex[name][0][0], where)
    found = [position for position, point in enumerate(index) if abs(point - value) <= 1e-9]
    if not found:
        raise CheckError(f"{where}: {value:g} is no index point of {name}")
    return found[0], len(index)


# the table's entry in ps at the point, which must be one of its index points
def table_entry(library, path, cell, source, output, clock_arc, kind, edge, point):
    name = TABLES[(kind, edge)]
    where = f"{path}: {cell} {source} to {output} {name}"
    cells = library.children("cell", cell)
    if len(cells) != 1:
        raise CheckError(f"{path}: no single cell {cell}")
    pins = cells[0].children("pin", output)
    if len(pins) != 1:
        raise CheckError(f"{path}: {cell} has no single pin {output}")
    timing_type = "combinational" if clock_arc else "combinational_rise"
    timings = [timing for timing in pins[0].children("timing")
               if timing.attributes.get("related_pin") == source
               and timing.attributes.get("timing_type") == timing_type]
    if len(timings) != 1:
        raise CheckError(f"{path}: {cell} pin {output} has {len(timings)} timing groups {timing_type} related to "
                         f"{source}, not one")
    tables = timings[0].children(name)
    if len(tables) != 1:
        raise CheckError(f"{where}: {len(tables)} tables, not one")
    table = tables[0]
    row, rows = index_of(table, "index_1", point.slew_ns, where)
    column, columns = index_of(table, "index_2", point.load_pf, where)
    if len(table.complex.get("values", [])) != 1:
        raise CheckError(f"{where}: no single values")
    values = [numbers(text, where) for text in table.complex["values"][0]]
    if len(values) != rows or any(len(line) != columns for line in values):
        raise CheckError(f"{where}: the values are not {rows} by {columns}")
    return values[row][column] * 1e3


# items and verdicts

class Item:
    def __init__(self, cell, corner, point, kind, source, output, edge):
        self.cell = cell
        self.corner = corner
        self.point = point
        self.kind = kind
        self.source = source
        self.output = output
        self.edge = edge
        self.table = None

    def name(self):
        return (f"{self.cell}/{self.corner}/{self.kind}/{self.source}-{self.output}/{self.edge}/"
                f"{self.point.name()}")

    def key(self):
        return (self.cell, self.corner, self.point.name(), self.source, self.output, self.edge, self.kind)


def items_of(cell, corner, point, cycles):
    arcs = set()
    for cycle in cycles:
        for output in cycle.outputs:
            arcs.add((cycle.source, output))
    items = []
    for output in cell.outputs:
        for source in [cell.clock] + cell.data_inputs():
            if (source, output) not in arcs:
                continue
            for edge in ["rise", "fall"] if source == cell.clock else ["rise"]:
                for kind in ("delay", "slew"):
                    items.append(Item(cell.name, corner.name, point, kind, source, output, edge))
    return items


# the largest of (state, value) in order, of equals the first
def worst(figures):
    if not figures:
        raise CheckError("no state timed")
    found = figures[0]
    for figure in figures[1:]:
        if figure[1] > found[1]:
            found = figure
    return found


def allowed(table_ps):
    return max(RELATIVE * table_ps, ABSOLUTE_PS)


def passes(table_ps, worst_ps):
    return worst_ps - table_ps <= allowed(table_ps)


# Listed misses, and the bound: rows that name no item or a passing one. An item whose run failed has no
# verdict and is neither.
def pending_verdicts(rows, verdicts):
    listed, mismatches = set(), []
    for identifier, _, where in rows:
        if not identifier.startswith("bound:"):
            continue
        name = identifier[len("bound:"):]
        if name not in verdicts:
            mismatches.append(f"{where}: {identifier} names no item of this run")
        elif verdicts[name]:
            mismatches.append(f"{where}: {name} passes, so its row must go")
        elif verdicts[name] is not None:
            listed.add(name)
    return listed, mismatches


def read_inputs(options):
    errors, libraries, corners, points, pending, cells = [], {}, [], [], None, []
    for path in options.liberty:
        try:
            library = read_liberty(path)
            check_units(library, path)
            corner = corner_of(library, path)
            if corner.name in libraries:
                raise CheckError(f"{path}: a second Liberty at {corner.name}")
            libraries[corner.name] = (library, path)
        except CheckError as error:
            errors.append(error)
    try:
        corners = [corner_named(name) for name in options.corner] if options.corner else list(CORNERS.values())
        given = [(values, False) for values in options.point or []] + \
            [(values, True) for values in options.clock_point or []]
        if not given:
            raise CheckError("no point given")
        for (slew_ns, load_pf), clock_only in given:
            point = Point(slew_ns, load_pf, clock_only)
            if point.name() in [known.name() for known in points]:
                raise CheckError(f"the point {point.name()} is given twice")
            points.append(point)
        pending = read_pending(options.pending) if options.pending else None
        cells = [read_cell(options.cells, options.netlists, name) for name in options.cell]
    except CheckError as error:
        errors.append(error)
    missing = [corner.name for corner in corners if corner.name not in libraries]
    if missing and not errors:
        errors.append(CheckError(f"no Liberty at {', '.join(missing)}"))
    return errors, libraries, corners, points, pending, cells


def main(arguments):
    parser = argparse.ArgumentParser(description="second simulation of every legal state against the timing tables")
    parser.add_argument("--liberty", action="append", required=True)
    parser.add_argument("--point", nargs=2, type=float, action="append", metavar=("SLEW_NS", "LOAD_PF"))
    parser.add_argument("--clock-point", nargs=2, type=float, action="append", metavar=("SLEW_NS", "LOAD_PF"),
                        help="a point at which only the clock arcs are timed")
    parser.add_argument("--corner", action="append", help="only this corner, by default every corner")
    parser.add_argument("--netlists", required=True)
    parser.add_argument("--cells", required=True)
    parser.add_argument("--work", required=True)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--pending")
    parser.add_argument("cell", nargs="+")
    options = parser.parse_args(arguments)
    started = time.monotonic()

    # everything is read and every table found before any run, so that all faults are named at once
    errors, libraries, corners, points, pending, cells = read_inputs(options)
    items, runs = [], {}
    for cell in cells if not errors else []:
        states = legal_states(cell)
        clock, data = clock_cycles(cell, states), data_cycles(cell, states)
        every, searched = side_state_counts(cell, states, data)
        print(f"{cell.name}: {len(clock)} of {len(states)} legal states raise an output from {cell.clock}. The data "
              f"arcs have {every} legal side states in {len(data)} cycles, and {searched} of them have every other "
              f"group arrived, as the characteriser's search takes them.")
        for corner in corners:
            library, path = libraries[corner.name]
            for point in points:
                for item in items_of(cell, corner, point, cycles_at(point, clock, data)):
                    try:
                        item.table = table_entry(library, path, cell.name, item.source, item.output,
                                                 item.source == cell.clock, item.kind, item.edge, point)
                    except CheckError as error:
                        errors.append(error)
                    items.append(item)
                runs[(cell.name, corner.name, point.name())] = decks_of(cell, corner, point, "clock", clock) + \
                    ([] if point.clock_only else decks_of(cell, corner, point, "data", data))
    if errors:
        for error in errors:
            print(f"bound_check: {error}", file=sys.stderr)
        return 1

    def work(deck):
        folder = deck.folder(options.work)
        seconds = run_ngspice(folder, deck.text())
        with open(os.path.join(folder, "seconds.txt"), "w") as file:
            file.write(f"{seconds:.2f}\n")
        values = read_results(os.path.join(folder, "result.txt"), [name for name, _ in deck.measures()])
        return seconds, cycle_figures(deck, values, folder)

    # the longest decks first, so that the last ones to end are short
    decks = [deck for group in runs.values() for deck in group]
    ordered = sorted(decks, key=lambda deck: -deck.stop())
    finished, failure = run_all(options.jobs, work, ordered)
    outcomes = {id(deck): outcome for deck, outcome in zip(ordered, finished)}

    figures, seconds = {}, {}
    for key, group in runs.items():
        seconds[key] = 0.0
        for deck in group:
            outcome = outcomes[id(deck)]
            if isinstance(outcome, CheckError):
                seconds[key] = None
                continue
            if seconds[key] is not None:
                seconds[key] += outcome[0]
            for cycle, found in zip(deck.cycles, outcome[1]):
                for (output, edge, kind), value in found.items():
                    figures.setdefault(key + (cycle.source, output, edge, kind), []).append((cycle.state, value))

    width = max(len(item.name()) for item in items) + 2
    print(f"{'item':<{width}}{'table ps':>10}{'worst ps':>10}{'over %':>9}  {'worst state':<22}verdict")
    verdicts, rows = {}, []
    for item in items:
        row = f"{item.name():<{width}}{item.table:>10.1f}"
        if seconds[item.key()[:3]] is None:
            verdicts[item.name()] = None
            rows.append((item, f"{row}{'-':>10}{'-':>9}  {'-':<22}"))
            continue
        state, value = worst(figures[item.key()])
        verdicts[item.name()] = passes(item.table, value)
        over = (value - item.table) / item.table * 100
        rows.append((item, f"{row}{value:>10.1f}{over:>+9.1f}  {state_text(state):<22}"))

    listed, mismatches = pending_verdicts(pending or [], verdicts)
    status = 0
    for item, row in rows:
        verdict = verdicts[item.name()]
        if verdict is None:
            print(f"{row}run failed")
        elif verdict:
            print(f"{row}ok")
        elif item.name() in listed:
            print(f"{row}listed miss")
        else:
            print(f"{row}FAIL")
            status = 1

    print(f"{'cell':<12}{'corner':<17}{'point':<16}{'decks':>6}{'cycles':>8}{'ngspice s':>11}")
    for (cell, corner, point), group in runs.items():
        spent = seconds[(cell, corner, point)]
        spent = "failed" if spent is None else f"{spent:.1f}"
        cycles = sum(len(deck.cycles) for deck in group)
        print(f"{cell:<12}{corner:<17}{point:<16}{len(group):>6}{cycles:>8}{spent:>11}")
    total = sum(outcome[0] for outcome in finished if not isinstance(outcome, CheckError))
    print(f"ngspice {total:.1f} s in {len(decks)} decks, {time.monotonic() - started:.1f} s of wall time with "
          f"{options.jobs} jobs")

    if failure:
        for outcome in finished:
            if isinstance(outcome, CheckError):
                print(f"bound_check: {outcome}", file=sys.stderr)
        status = 1
    for mismatch in mismatches:
        print(f"bound_check: {mismatch}", file=sys.stderr)
    if mismatches:
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
