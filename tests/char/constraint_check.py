import argparse
import itertools
import os
import sys

from simulation import CORNERS, RAMP, SLEW_NS, CheckError, corner_of, deck_text, number, numbers, ramps, \
    read_cell, read_liberty, run_all, run_deck

MARGIN_PS = 10.0
REFERENCE_PS = 500.0
DIP = 0.1
HIGH = 0.9
LOW = 0.1
SETUP_EDGE = 1.5e-9
HOLD_RISE = 0.2e-9
HOLD_FALL = 2.5e-9
WINDOW = 2.0e-9
KINDS = {"setup_rising": "setup", "hold_falling": "hold"}


def entry(table, where):
    def point(name):
        if len(table.complex.get(name, [])) != 1 or len(table.complex[name][0]) != 1:
            raise CheckError(f"{where}: no single {name}")
        index = numbers(table.complex[name][0][0], where)
        found = [i for i, value in enumerate(index) if abs(value - SLEW_NS) < 1e-9]
        if not found:
            raise CheckError(f"{where}: {SLEW_NS} ns is no point of {name}")
        return found[0], len(index)

    (row, rows), (column, columns) = point("index_1"), point("index_2")
    if len(table.complex.get("values", [])) != 1:
        raise CheckError(f"{where}: no single values")
    values = [numbers(text, where) for text in table.complex["values"][0]]
    if len(values) != rows or any(len(line) != columns for line in values):
        raise CheckError(f"{where}: the values are not {rows} by {columns}")
    return values[row][column]


# Liberty constraint figures in ps, by (pin, kind, edge), with kind setup or hold and edge rise or fall
def constraint_figures(library, cell, pins, clock, path):
    cells = library.children("cell", cell)
    if len(cells) != 1:
        raise CheckError(f"{path}: no single cell {cell}")
    figures = {}
    for pin in pins:
        groups = cells[0].children("pin", pin)
        if len(groups) != 1:
            raise CheckError(f"{path}: {cell} has no single pin {pin}")
        for timing in groups[0].children("timing"):
            kind = KINDS.get(timing.attributes.get("timing_type"))
            if kind is None or timing.attributes.get("related_pin") != clock:
                continue
            for edge in ("rise", "fall"):
                where = f"{path}: {cell} pin {pin} {kind} {edge}_constraint"
                tables = timing.children(edge + "_constraint")
                if len(tables) != 1 or (pin, kind, edge) in figures:
                    raise CheckError(f"{where}: not one table")
                figures[(pin, kind, edge)] = entry(tables[0], where) * 1e3
        for kind in KINDS.values():
            for edge in ("rise", "fall"):
                if (pin, kind, edge) not in figures:
                    raise CheckError(f"{path}: {cell} pin {pin} has no {kind} {edge}_constraint from {clock}")
    return figures


# pairs and side states

def operand_pairs(cell):
    data = cell.data_inputs()
    pairs = [(pin, pin + "_N") for pin in data if pin + "_N" in data]
    paired = [pin for pair in pairs for pin in pair]
    if not pairs or sorted(paired) != sorted(data):
        raise CheckError(f"{cell.name}: the data inputs are not all in pairs X and X_N")
    return pairs


# The pair that a pin's table moves, and whether the pair's true pin rises. X_N's tables are X's with rise
# and fall exchanged.
def switching_of(pairs, pin, edge):
    for true_pin, complement in pairs:
        if pin in (true_pin, complement):
            return (true_pin, complement), (edge == "rise") == (pin == true_pin)
    raise CheckError(f"{pin} is in no pair")


def side_states(cell, pairs, pair, rising):
    others = [other for other in pairs if other != pair]
    states = []
    for levels in itertools.product([True, False], repeat=len(others)):
        state = {pair[0]: not rising, pair[1]: rising}
        for (true_pin, complement), level in zip(others, levels):
            state[true_pin], state[complement] = level, not level
        if not cell.is_legal(state):
            raise CheckError(f"{cell.name}: side state {state} is not legal")
        states.append(state)
    return states


def switched(state, pair, rising):
    return dict(state, **{pair[0]: rising, pair[1]: not rising})


# the verdict of one Liberty figure, from passes(side, offset_ps) for every side state
def judge(figure_ps, sides, passes):
    early = [passes(side, figure_ps + MARGIN_PS) for side in range(sides)]
    late = [passes(side, figure_ps - MARGIN_PS) for side in range(sides)]
    return early.count(True), late.count(False), all(early) and not all(late)


# runs

class Run:
    def __init__(self, corner, kind, pair, rising, side, offset_ps):
        self.corner = corner
        self.kind = kind
        self.pair = pair
        self.rising = rising
        self.side = side
        self.offset_ps = offset_ps

    def key(self):
        return (self.corner.name, self.kind, self.pair, self.rising, self.side, round(self.offset_ps, 3))

    def folder(self, work, cell):
        edge = "rise" if self.rising else "fall"
        name = f"{self.kind}_{self.pair[0].lower()}_{edge}_side{self.side}_{self.offset_ps:+.3f}ps"
        return os.path.join(work, self.corner.name, cell.name, name)


# The setup run holds the old state with CLK low, then moves the pair so that its 50 % crossing is offset before
# CLK's rising one. The hold run evaluates the old state and moves the pair offset after CLK's falling crossing.
def simulate(cell, work, run, state):
    vdd, corner, offset = run.corner.vdd, run.corner, run.offset_ps * 1e-12
    setup = run.kind == "setup"
    new = switched(state, run.pair, run.rising)
    if setup:
        clock = ramps(0, [(SETUP_EDGE - RAMP / 2, vdd)])
        judged_from, crossing = SETUP_EDGE - RAMP / 2, SETUP_EDGE - offset
        earliest = 0.1e-9
    else:
        clock = ramps(0, [(HOLD_RISE, vdd), (HOLD_FALL - RAMP / 2, 0)])
        judged_from, crossing = HOLD_FALL - RAMP / 2, HOLD_FALL + offset
        earliest = HOLD_RISE + RAMP + 0.5e-9
    stop = judged_from + RAMP / 2 + WINDOW
    start = crossing - RAMP / 2
    if start < earliest or start + RAMP > stop - 1e-9:
        raise CheckError(f"{cell.name} at {corner.name}: {run.kind} offset {run.offset_ps:.1f} ps is out of the "
                         f"window of the run")

    sources = {pin: number(vdd if state[pin] else 0) for pin in cell.data_inputs()}
    sources[cell.clock] = clock
    for pin in run.pair:
        sources[pin] = ramps(vdd if state[pin] else 0, [(start, vdd if new[pin] else 0)])

    measures = []
    if setup:
        for output, high in cell.output_levels(new).items():
            if high:
                measures.append((f"final_{output.lower()}", f"find v({output.lower()}) at={number(stop - 1e-12)}"))
            else:
                node = cell.node_of_output[output]
                measures.append((f"lowest_{output.lower()}",
                                 f"min v(xdut.{node}) from={number(judged_from)} to={number(stop)}"))
    else:
        for output, high in cell.output_levels(state).items():
            if not high:
                measures.append((f"highest_{output.lower()}",
                                 f"max v({output.lower()}) from={number(judged_from)} to={number(stop)}"))
    edge = "rising" if run.rising else "falling"
    title = f"{run.kind} of {run.pair[0]} {edge} at {run.offset_ps:.3f} ps, side state {run.side}"
    text = deck_text(cell, corner, title, sources, stop, measures)
    return run_deck(run.folder(work, cell), text, [name for name, _ in measures])


def passed(run, results, vdd):
    values = results[run.key()]
    if run.kind == "hold":
        return all(value <= LOW * vdd for value in values.values())
    reference = results[Run(run.corner, "setup", run.pair, run.rising, run.side, REFERENCE_PS).key()]
    for name, value in values.items():
        if name.startswith("final_") and value < HIGH * vdd:
            return False
        if name.startswith("lowest_") and value < reference[name] - DIP * vdd:
            return False
    return True


def main(arguments):
    parser = argparse.ArgumentParser(description="second simulation of the setup and hold constraints")
    parser.add_argument("--liberty", action="append", required=True)
    parser.add_argument("--netlists", required=True)
    parser.add_argument("--cells", required=True)
    parser.add_argument("--work", required=True)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("cell")
    options = parser.parse_args(arguments)

    checks = []
    try:
        cell = read_cell(options.cells, options.netlists, options.cell)
        pairs = operand_pairs(cell)
        pins = [pin for pair in pairs for pin in pair]
        seen = set()
        for path in options.liberty:
            library = read_liberty(path)
            corner = corner_of(library, path)
            if corner.name in seen:
                raise CheckError(f"{path}: a second Liberty at {corner.name}")
            seen.add(corner.name)
            figures = constraint_figures(library, cell.name, pins, cell.clock, path)
            for (pin, kind, edge), figure in figures.items():
                pair, rising = switching_of(pairs, pin, edge)
                checks.append((corner, pin, kind, edge, figure, pair, rising))
        missing = [name for name in CORNERS if name not in seen]
        if missing:
            raise CheckError(f"no Liberty at {', '.join(missing)}")
    except CheckError as error:
        print(f"constraint_check: {error}", file=sys.stderr)
        return 1

    runs = {}
    for corner, pin, kind, edge, figure, pair, rising in checks:
        sides = len(side_states(cell, pairs, pair, rising))
        offsets = [figure + MARGIN_PS, figure - MARGIN_PS] + ([REFERENCE_PS] if kind == "setup" else [])
        for side in range(sides):
            for offset in offsets:
                run = Run(corner, kind, pair, rising, side, offset)
                runs.setdefault(run.key(), run)

    def work(run):
        state = side_states(cell, pairs, run.pair, run.rising)[run.side]
        return simulate(cell, options.work, run, state)

    ordered = list(runs.values())
    outcomes, failure = run_all(options.jobs, work, ordered)
    results = {run.key(): outcome for run, outcome in zip(ordered, outcomes) if not isinstance(outcome, CheckError)}

    print(f"{'cell':<10}{'corner':<17}{'pin':<5}{'kind':<6}{'edge':<5}{'figure ps':>10}"
          f"{'+10 ps':>9}{'-10 ps':>9}  verdict")
    disagreed = False
    for corner, pin, kind, edge, figure, pair, rising in checks:
        sides = len(side_states(cell, pairs, pair, rising))
        row = f"{cell.name:<10}{corner.name:<17}{pin:<5}{kind:<6}{edge:<5}{figure:>10.1f}"

        def passes(side, offset):
            return passed(Run(corner, kind, pair, rising, side, offset), results, corner.vdd)

        try:
            passing, failing, agreed = judge(figure, sides, passes)
        except KeyError:
            print(f"{row}{'-':>9}{'-':>9}  run failed")
            continue
        disagreed |= not agreed
        print(f"{row}{f'{passing}/{sides} ok':>9}{f'{failing}/{sides} bad':>9}  {'agree' if agreed else 'DISAGREE'}")
    if failure:
        for outcome in outcomes:
            if isinstance(outcome, CheckError):
                print(f"constraint_check: {outcome}", file=sys.stderr)
        return 1
    return 1 if disagreed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
