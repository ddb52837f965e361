from onerail_count import HIGH, LOW, BenchError, column


class Rail:
    def __init__(self, names, net, path):
        self.net = net
        self.index = column(names, net, path)

    # 1 above 0.9 of VDD, 0 below 0.1 of it, None between
    def level(self, row, vdd):
        value = row[self.index]
        if value > HIGH * vdd:
            return 1
        if value < LOW * vdd:
            return 0
        return None


def crossings(rows, index, level, first, last):
    times = []
    for row in range(max(first, 1), last + 1):
        before, after = rows[row - 1][index], rows[row][index]
        if (before - level) * (after - level) < 0 or (after == level and before != level):
            share = (level - before) / (after - before)
            times.append(rows[row - 1][0] + share * (rows[row][0] - rows[row - 1][0]))
    return times


# each phase runs from the row after the previous phase's sample to its own sample
def windows(samples):
    return list(zip([0] + [sample + 1 for sample in samples[:-1]], samples))


def first_rising(rows, index, level, first, last):
    for row in range(max(first, 1), last + 1):
        before, after = rows[row - 1][index], rows[row][index]
        if before < level <= after:
            return rows[row - 1][0] + (level - before) / (after - before) * (rows[row][0] - rows[row - 1][0])
    return None


# Slice delays run from the clock's rise at the cells' pin to the rise of whichever rail of the pair ends
# the phase high. A pair that ends with no rail high has no delay, and the run is refused.
def slice_delays(rows, clock, pairs, samples, vdd):
    delays = {pair.net: [] for pair in pairs}
    for phase, (first, last) in enumerate(windows(samples), start=1):
        start = first_rising(rows, clock, vdd / 2, first, last)
        if start is None:
            raise BenchError(f"the clock does not rise in phase {phase}")
        for pair in pairs:
            level = pair.level(rows[last], vdd)
            if level is None:
                raise BenchError(f"phase {phase} ends with no rail of {pair.net} high, so it has no delay")
            rail = pair.true if level == 1 else pair.complement
            end = first_rising(rows, rail, vdd / 2, first, last)
            if end is None or end < start:
                raise BenchError(f"{pair.net}{'' if level == 1 else '_n'} does not rise after the clock "
                                 f"in phase {phase}")
            delays[pair.net].append((end - start, phase))
    return delays


# Static delays run from the earliest crossing of half VDD by any input in the phase to the last crossing
# by each output whose level differs from the phase before. An output moving while no input does is refused.
def static_delays(rows, inputs, outputs, samples, vdd):
    delays = {rail.net: [] for rail in outputs}
    for phase, (first, last) in enumerate(windows(samples), start=1):
        if phase == 1:
            continue
        previous = samples[phase - 2]
        starts = [time for rail in inputs for time in crossings(rows, rail.index, vdd / 2, first, last)]
        for rail in outputs:
            before, after = rail.level(rows[previous], vdd), rail.level(rows[last], vdd)
            if before is None or after is None:
                raise BenchError(f"{rail.net} is neither high nor low at the end of phase "
                                 f"{phase - 1 if before is None else phase}")
            if before == after:
                continue
            if not starts:
                raise BenchError(f"{rail.net} changes in phase {phase} while no input of the static adder does")
            end = crossings(rows, rail.index, vdd / 2, first, last)[-1]
            delays[rail.net].append((end - min(starts), phase))
    return delays


def worst(delays, nets):
    picked = [item for net in nets for item in ((delay, phase, net) for delay, phase in delays[net])]
    if not picked:
        raise BenchError(f"no phase moves {', '.join(nets)}, so there is no delay to report")
    return max(picked)


def static_mismatches(inputs, outputs, rows, samples, vdd, width, expected_operands, report):
    mismatches = 0
    for phase, sample in enumerate(samples, start=1):
        row = rows[sample]
        levels = [rail.level(row, vdd) for rail in inputs]
        if None in levels:
            raise BenchError(f"an input of the static adder is neither high nor low at the end of phase {phase}")
        operands = (sum(levels[bit] << bit for bit in range(width)),
                    sum(levels[width + bit] << bit for bit in range(width)), levels[2 * width])
        if operands != expected_operands[phase - 1]:
            raise BenchError(f"the static adder's operands in phase {phase} differ from the slice's")
        total = sum(operands)
        for bit, rail in enumerate(outputs):
            want = (total >> bit) & 1
            if rail.level(row, vdd) != want:
                mismatches += 1
                report(f"static mismatch in phase {phase} at {row[0]:.4g} s: {rail.net} should be {want}, "
                       f"{row[rail.index]:.3f} V")
    return mismatches


def integral(rows, index, start, stop):
    total = 0.0
    for row in range(1, len(rows)):
        left, right = rows[row - 1][0], rows[row][0]
        if right <= start or left >= stop or right == left:
            continue
        low, high = max(left, start), min(right, stop)
        slope = (rows[row][index] - rows[row - 1][index]) / (right - left)
        value_low = rows[row - 1][index] + slope * (low - left)
        value_high = rows[row - 1][index] + slope * (high - left)
        total += (value_low + value_high) / 2 * (high - low)
    return total


# Energy per phase over whole clock periods, centred on the clock's rises of the first and last phase. A
# source's current is negative while it delivers, as ngspice counts it.
def energies(rows, clock, supplies, samples, phases, vdd):
    first, last = phases
    if not 1 <= first <= last <= len(samples) or len(samples) < 2:
        raise BenchError(f"phases {first} to {last} are not among the {len(samples)} evaluate phases")
    spans = windows(samples)
    rises = [first_rising(rows, clock, vdd / 2, *spans[phase - 1]) for phase in (1, 2, first, last)]
    if None in rises:
        raise BenchError("the clock does not rise in every phase that the energy needs")
    period = rises[1] - rises[0]
    start, stop = rises[2] - period / 2, rises[3] + period / 2
    if stop > rows[-1][0]:
        raise BenchError(f"the run ends at {rows[-1][0]:.4g} s, before the last period of the energy ends")
    count = last - first + 1
    return {name: -vdd * integral(rows, index, start, stop) / count for name, index in supplies}
