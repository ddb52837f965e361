import argparse
import os
import sys

from comparison import Rail, energies, slice_delays, static_delays, static_mismatches, worst
from onerail_count import (HIGH, LOW, BenchError, analysis_seconds, column, evaluate_samples, group_violations,
                           read_waves, supply)


class Pair:
    def __init__(self, names, net, path):
        self.net = net
        self.true = column(names, net, path)
        self.complement = column(names, net + "_n", path)

    # 1 for the true rail high and the complement low, 0 for the reverse, None for any other levels
    def level(self, row, vdd):
        true, complement = row[self.true], row[self.complement]
        if true > HIGH * vdd and complement < LOW * vdd:
            return 1
        if complement > HIGH * vdd and true < LOW * vdd:
            return 0
        return None

    def rails(self, row):
        return f"{self.net} {row[self.true]:.3f} V, {self.net}_n {row[self.complement]:.3f} V"


def word(pairs, row, vdd):
    levels = [pair.level(row, vdd) for pair in pairs]
    if None in levels:
        return None
    return sum(level << bit for bit, level in enumerate(levels))


class Adder:
    def __init__(self, names, width, inputs, outputs, path):
        a, b, carry_in = inputs
        s, carry_out = outputs
        self.width = width
        self.a = [Pair(names, f"{a}{bit}", path) for bit in range(width)]
        self.b = [Pair(names, f"{b}{bit}", path) for bit in range(width)]
        self.carry_in = Pair(names, carry_in, path)
        self.outputs = [Pair(names, f"{s}{bit}", path) for bit in range(width)] + [Pair(names, carry_out, path)]

    def operands(self, row, vdd):
        return word(self.a, row, vdd), word(self.b, row, vdd), self.carry_in.level(row, vdd)

    def describe(self, operands):
        a, b, carry_in = operands
        return f"A={a:0{self.width}b}, B={b:0{self.width}b}, carry in {carry_in}"


# the operands of each evaluate phase, which must hold one static level on every row from the rise of CLK
# above 0.1 of VDD to the sample
def phase_operands(adder, rows, clock, samples, vdd):
    decoded = []
    for phase, sample in enumerate(samples, start=1):
        start = sample
        while start > 0 and rows[start - 1][clock] > LOW * vdd:
            start -= 1
        operands = adder.operands(rows[sample], vdd)
        for row in [rows[sample]] + rows[start:sample]:
            if None in operands or adder.operands(row, vdd) != operands:
                levels = "; ".join(pair.rails(row) for pair in adder.a + adder.b + [adder.carry_in])
                raise BenchError(f"in phase {phase} the operands are not static while CLK is high, "
                                 f"at {row[0]:.4g} s: {levels}")
        decoded.append(operands)
    return decoded


# the first phases hold each combination once, and any after them are the bench's own additions
def every_combination(adder, decoded):
    combinations = 1 << (2 * adder.width + 1)
    if len(decoded) < combinations:
        raise BenchError(f"{len(decoded)} evaluate phases cannot hold each of the {combinations} combinations once")
    first = {}
    for phase, operands in enumerate(decoded[:combinations], start=1):
        if operands in first:
            raise BenchError(f"phase {phase} repeats {adder.describe(operands)} of phase {first[operands]}")
        first[operands] = phase


# each judged phase with its sample row, its operands, and its sum with the carry out on top
def judged_phases(adder, samples, decoded, options):
    phases = list(zip(range(1, len(samples) + 1), samples, decoded))
    if options.vector is None:
        return [(phase, sample, operands, sum(operands)) for phase, sample, operands in phases]

    a, b, carry_in, s, carry_out = (int(text, 2) for text in options.vector)
    judged = [(phase, sample, operands, s + (carry_out << adder.width))
              for phase, sample, operands in phases if operands == (a, b, carry_in)]
    if len(judged) != options.vector_phases:
        raise BenchError(f"{len(judged)} evaluate phases show {adder.describe((a, b, carry_in))} "
                         f"where {options.vector_phases} are expected")
    return judged


def output_mismatches(adder, rows, judged, vdd):
    mismatches = 0
    for phase, sample, operands, expected in judged:
        row = rows[sample]
        for bit, pair in enumerate(adder.outputs):
            want = (expected >> bit) & 1
            if pair.level(row, vdd) != want:
                mismatches += 1
                print(f"mismatch in phase {phase} at {row[0]:.4g} s, {adder.describe(operands)}: "
                      f"{pair.net} should be {want}, {pair.rails(row)}", file=sys.stderr)
    return mismatches


def count(path, vdd, options):
    names, rows = read_waves(path)
    samples = evaluate_samples(names, rows, options.clock, options.phases, vdd, path)
    adder = Adder(names, options.width, options.inputs, options.outputs, path)
    decoded = phase_operands(adder, rows, column(names, options.clock, path), samples, vdd)
    if options.every_combination:
        every_combination(adder, decoded)

    figures = {"mismatches": output_mismatches(adder, rows, judged_phases(adder, samples, decoded, options), vdd)}
    if options.group:
        figures["violations"] = group_violations(names, rows, samples, options.group, vdd, path)
    if options.static is not None:
        figures.update(compare(names, rows, samples, adder, decoded, options, vdd, path))
    if options.supply:
        supplies = [(name, column(names, f"i({source})", path)) for name, source in options.supply]
        clock = column(names, options.clock, path)
        for name, joules in energies(rows, clock, supplies, samples, options.energy_phases, vdd).items():
            figures[f"energy_{name}_fj"] = joules * 1e15
    return figures


# the slice's delays, the static adder's beside them on the same operands, and the ratios of the worst
def compare(names, rows, samples, adder, decoded, options, vdd, path):
    a, b, carry_in = options.inputs
    s, carry_out = options.outputs
    prefix = options.static
    inputs = [Rail(names, f"{prefix}{net}", path)
              for net in [f"{a}{bit}" for bit in range(adder.width)] + [f"{b}{bit}" for bit in range(adder.width)]
              + [carry_in]]
    outputs = [Rail(names, f"{prefix}{s}{bit}", path) for bit in range(adder.width)]
    outputs.append(Rail(names, f"{prefix}{carry_out}", path))

    sums = [f"{s}{bit}" for bit in range(adder.width)]
    slice_delay = slice_delays(rows, column(names, options.clock, path), adder.outputs, samples, vdd)
    static_delay = static_delays(rows, inputs, outputs, samples, vdd)
    report = lambda line: print(line, file=sys.stderr)
    figures = {"static_mismatches": static_mismatches(inputs, outputs, rows, samples, vdd, adder.width, decoded, report)}
    picks = {
        "slice_carry": worst(slice_delay, [carry_out]),
        "slice_sum": worst(slice_delay, sums),
        "static_carry": worst(static_delay, [prefix + carry_out]),
        "static_sum": worst(static_delay, [prefix + net for net in sums]),
    }
    for name, (delay, phase, net) in picks.items():
        print(f"{name} is {net} in phase {phase}, {adder.describe(decoded[phase - 1])}", file=sys.stderr)
        figures[f"{name}_ps"] = delay * 1e12
    figures["carry_ratio"] = picks["slice_carry"][0] / picks["static_carry"][0]
    figures["sum_ratio"] = picks["slice_sum"][0] / picks["static_sum"][0]
    return figures


def supply_source(text):
    name, separator, source = text.partition("=")
    if not separator or not name.isidentifier() or not source:
        raise argparse.ArgumentTypeError(f"'{text}' is not NAME=SOURCE")
    return name, source


def arguments():
    parser = argparse.ArgumentParser(
        description="Counts the sum and carry out bits of a dual-rail adder that differ from the operands' sum.")
    parser.add_argument("waves", help="wrdata file with a header line, relative to SIGNOFF_DIR")
    parser.add_argument("--phases", type=int, required=True, help="evaluate phases that the clock must show")
    parser.add_argument("--clock", required=True, help="the clock column")
    parser.add_argument("--width", type=int, required=True, help="bits of each operand")
    parser.add_argument("--inputs", nargs=3, required=True, metavar=("A", "B", "CARRY_IN"),
                        help="operand prefixes and the carry in net")
    parser.add_argument("--outputs", nargs=2, required=True, metavar=("SUM", "CARRY_OUT"),
                        help="sum prefix and the carry out net")
    parser.add_argument("--every-combination", action="store_true",
                        help="the first phases must show each combination of the operands and carry in once")
    parser.add_argument("--vector", nargs=5, metavar=("A", "B", "CARRY_IN", "SUM", "CARRY_OUT"),
                        help="judge only the phases with these operands, against this sum, in binary")
    parser.add_argument("--vector-phases", type=int, help="phases that must show the vector's operands")
    parser.add_argument("--group", nargs="+", metavar="RAILS",
                        help="pairs and one-hot groups to count violations of, each as its rails joined by commas")
    parser.add_argument("--static", metavar="PREFIX",
                        help="the prefix of the static adder's nets, whose delays are compared with the slice's")
    parser.add_argument("--supply", action="append", type=supply_source, metavar="NAME=SOURCE",
                        help="a supply's name and the voltage source whose current the waves hold")
    parser.add_argument("--energy-phases", nargs=2, type=int, metavar=("FIRST", "LAST"),
                        help="the phases over which each supply's energy is averaged")
    parser.add_argument("--runtime", help="file where ngspice's rusage wrote the total analysis time")
    options = parser.parse_args()

    if options.phases < 1 or options.width < 1:
        parser.error("--phases and --width must be at least 1")
    if options.vector is not None:
        lengths = [options.width, options.width, 1, options.width, 1]
        if any(len(text) != length or set(text) - {"0", "1"} for text, length in zip(options.vector, lengths)):
            parser.error(f"--vector needs binary numbers of {', '.join(map(str, lengths))} bits")
        if options.vector_phases is None or options.vector_phases < 1:
            parser.error("--vector needs --vector-phases of at least 1")
    elif options.vector_phases is not None:
        parser.error("--vector-phases needs --vector")
    if (options.supply is None) != (options.energy_phases is None):
        parser.error("--supply and --energy-phases go together")
    if options.group is not None:
        options.group = [text.split(",") for text in options.group]
        if any(len(group) < 2 for group in options.group):
            parser.error("--group needs groups of two or more rails")
    return options


def main():
    options = arguments()
    folder = os.environ.get("SIGNOFF_DIR", "")
    try:
        vdd = supply()
        figures = count(os.path.join(folder, options.waves), vdd, options)
        if options.runtime:
            figures["seconds"] = analysis_seconds(os.path.join(folder, options.runtime))
    except BenchError as error:
        print(f"adder_count: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
