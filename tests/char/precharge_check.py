import argparse
import math
import os
import sys

from simulation import CORNERS, RAMP, CheckError, corner_named, deck_text, number, parse_when, ramps, read_cell, \
    read_text, run_all, run_deck

TOLERANCE = 0.1
RESTORED = 0.9
EVALUATE = 2.0e-9
LOW = 2.0e-9


class Figure:
    def __init__(self, cell, corner, picoseconds, state, output):
        self.cell = cell
        self.corner = corner
        self.picoseconds = picoseconds
        self.state = state
        self.output = output


def read_figures(path):
    lines = read_text(path).splitlines()
    if not lines or not lines[0].startswith("#"):
        raise CheckError(f"{path}: the first line is not a comment")
    figures = {}
    for number_of_line, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        where = f"{path}:{number_of_line}"
        words = line.split()
        if len(words) != 5:
            raise CheckError(f"{where}: {len(words)} words, not CELL CORNER PICOSECONDS WHEN OUTPUT")
        cell, corner, picoseconds, when, output = words
        if corner not in CORNERS:
            raise CheckError(f"{where}: no corner {corner}")
        try:
            value = float(picoseconds)
        except ValueError:
            raise CheckError(f"{where}: '{picoseconds}' is not a number")
        if not math.isfinite(value) or value <= 0:
            raise CheckError(f"{where}: {picoseconds} ps is no precharge time")
        try:
            state = parse_when(when)
        except CheckError as error:
            raise CheckError(f"{where}: {error}")
        if (cell, corner) in figures:
            raise CheckError(f"{where}: {cell} at {corner} a second time")
        figures[(cell, corner)] = Figure(cell, corner, value, state, output)
    return figures


def agrees(figure, second):
    return abs(second - figure) <= TOLERANCE * figure


def checked_state(cell, figure):
    clock = figure.state.get(cell.clock)
    data = {pin: level for pin, level in figure.state.items() if pin != cell.clock}
    if clock is not True or sorted(data) != sorted(cell.data_inputs()):
        raise CheckError(f"{cell.name} at {figure.corner}: the state does not give {cell.clock} high and each "
                         f"data input a level")
    if figure.output not in cell.outputs:
        raise CheckError(f"{cell.name} at {figure.corner}: {figure.output} is no output")
    if not cell.output_levels(data)[figure.output]:
        raise CheckError(f"{cell.name} at {figure.corner}: {figure.output} stays low in the state, so its node "
                         f"is never discharged")
    return data


# CLK rises, evaluates for EVALUATE, falls and stays low for LOW, with the inputs held at the state. ngspice
# writes the clock and the node as waveforms, and the crossings are found here, not by ngspice's meas.
def waveforms(cell, corner, state, output, folder):
    vdd = corner.vdd
    rise = 0.5e-9
    fall = rise + RAMP + EVALUATE
    sources = {pin: number(vdd if state[pin] else 0) for pin in cell.data_inputs()}
    sources[cell.clock] = ramps(0, [(rise, vdd), (fall, 0)])
    node = cell.node_of_output[output]
    text = deck_text(cell, corner, f"precharge of {node} under {output}", sources, fall + RAMP + LOW, [])
    text = text.replace(".endc", f"wrdata waveforms.txt v({cell.clock.lower()}) v(xdut.{node})\n.endc")
    run_deck(folder, text, [])
    rows = []
    for number_of_line, line in enumerate(read_text(os.path.join(folder, "waveforms.txt")).splitlines(), 1):
        words = line.split()
        try:
            if len(words) != 4:
                raise ValueError
            rows.append((float(words[0]), float(words[1]), float(words[3])))
        except ValueError:
            raise CheckError(f"{folder}/waveforms.txt: line {number_of_line} cannot be read")
    return rows


# time at which column crosses level in the given sense, after start, by straight interpolation
def crossing(rows, column, level, rising, start):
    for before, after in zip(rows, rows[1:]):
        if after[0] <= start:
            continue
        low, high = before[column], after[column]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return before[0] + (level - low) / (high - low) * (after[0] - before[0])
    return None


# from CLK's falling 50 % crossing until the node is back at RESTORED of VDD
def restore_time(cell, corner, figure, folder):
    state = checked_state(cell, figure)
    rows = waveforms(cell, corner, state, figure.output, folder)
    fall = crossing(rows, 1, corner.vdd / 2, False, 0.5e-9 + RAMP)
    if fall is None:
        raise CheckError(f"{cell.name} at {corner.name}: CLK does not fall")
    restored = crossing(rows, 2, RESTORED * corner.vdd, True, fall)
    if restored is None:
        raise CheckError(f"{cell.name} at {corner.name}: the node is not restored within {LOW * 1e12:.0f} ps")
    return (restored - fall) * 1e12


def main(arguments):
    parser = argparse.ArgumentParser(description="second simulation of the least precharge time")
    parser.add_argument("--precharge", required=True)
    parser.add_argument("--netlists", required=True)
    parser.add_argument("--cells", required=True)
    parser.add_argument("--work", required=True)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("names", nargs="+")
    options = parser.parse_args(arguments)

    try:
        figures = read_figures(options.precharge)
        searches = []
        for name in options.names:
            for corner in CORNERS:
                if (name, corner) not in figures:
                    raise CheckError(f"{options.precharge}: no line for {name} at {corner}")
                searches.append(figures[(name, corner)])
        cells = {name: read_cell(options.cells, options.netlists, name) for name in options.names}
    except CheckError as error:
        print(f"precharge_check: {error}", file=sys.stderr)
        return 1

    def search(figure):
        folder = os.path.join(options.work, figure.corner, figure.cell)
        return restore_time(cells[figure.cell], corner_named(figure.corner), figure, folder)

    widths, failure = run_all(options.jobs, search, searches)

    print(f"{'cell':<12}{'corner':<18}{'output':<8}{'figure ps':>11}{'second ps':>11}{'difference':>12}  verdict")
    disagreed = False
    for figure, width in zip(searches, widths):
        row = f"{figure.cell:<12}{figure.corner:<18}{figure.output:<8}{figure.picoseconds:>11.1f}"
        if isinstance(width, CheckError):
            print(f"{row}{'-':>11}{'-':>12}  run failed")
            continue
        difference = (width - figure.picoseconds) / figure.picoseconds
        verdict = "agree" if agrees(figure.picoseconds, width) else "DISAGREE"
        disagreed |= verdict != "agree"
        print(f"{row}{width:>11.1f}{difference * 100:>+11.1f}%  {verdict}")
    if failure:
        for width in widths:
            if isinstance(width, CheckError):
                print(f"precharge_check: {width}", file=sys.stderr)
        return 1
    return 1 if disagreed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
