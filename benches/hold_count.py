import argparse
import os
import sys

from onerail_count import HIGH, LOW, BenchError, analysis_seconds, column, read_waves, supply

# a hold may be this much shorter than asked, for the rounding of the written time points
SLACK_S = 1e-12


# the time at which a column passes a level between two rows, by straight interpolation
def passing(rows, index, position, level):
    before, after = rows[index - 1], rows[index]
    share = (level - before[position]) / (after[position] - before[position])
    return before[0] + share * (after[0] - before[0])


# Each stretch of CLK above half VDD with a rise and a fall inside the data is a hold. It gives the
# times of the two half-VDD passings and the rows in which CLK is at 0.9 of VDD or above.
def holds(rows, clock, vdd):
    found = []
    start = None
    judged = []
    was_high = True
    for index, row in enumerate(rows):
        is_high = row[clock] > vdd / 2
        if is_high and not was_high:
            start = passing(rows, index, clock, vdd / 2)
            judged = []
        if start is not None and row[clock] >= HIGH * vdd:
            judged.append(index)
        if start is not None and was_high and not is_high:
            if not judged:
                raise BenchError(f"the clock falls at {row[0]:.4g} s without having reached 0.9 of VDD")
            found.append((start, passing(rows, index, clock, vdd / 2), judged))
            start = None
        was_high = is_high
    return found


def count(path, vdd, clock_name, hold, codes):
    names, rows = read_waves(path)
    clock = column(names, clock_name, path)
    indices = [[column(names, output, path) for output in outputs] for outputs in codes]
    found = holds(rows, clock, vdd)
    if len(found) != len(codes):
        raise BenchError(f"{clock_name} has {len(found)} holds where {len(codes)} are expected")

    failures = 0
    highest = None
    for number, ((start, end, judged), outputs, columns) in enumerate(zip(found, codes, indices), start=1):
        if end - start < hold - SLACK_S:
            raise BenchError(f"hold {number} lasts {end - start:.4g} s, shorter than the {hold:.4g} s asked")
        for output, position in zip(outputs, columns):
            levels = [rows[index][position] for index in judged]
            highest = max(levels) if highest is None else max(highest, max(levels))
            over = [index for index in judged if rows[index][position] > LOW * vdd]
            if over:
                failures += 1
                crossed = rows[over[0]][0]
                if over[0] != judged[0]:
                    crossed = passing(rows, over[0], position, LOW * vdd)
                print(f"failure in hold {number}: {output} passes 0.1 of VDD {(crossed - start) * 1e6:.3f} us "
                      f"after CLK rose, at {crossed:.6g} s, and ends the hold at {levels[-1]:.3f} V", file=sys.stderr)
    return failures, highest


def arguments():
    parser = argparse.ArgumentParser(
        description="Counts the outputs that rise above 0.1 of VDD while CLK holds their undischarged node.")
    parser.add_argument("waves", help="wrdata file with a header line, relative to SIGNOFF_DIR")
    parser.add_argument("--clock", required=True, help="the clock column")
    parser.add_argument("--hold-us", type=float, required=True, help="least time for which CLK must stay high")
    parser.add_argument("--code", action="append", required=True, metavar="OUTPUTS",
                        help="the outputs that must stay low in one hold, joined by commas, once for each hold")
    parser.add_argument("--runtime", help="file where ngspice's rusage wrote the total analysis time")
    options = parser.parse_args()

    if not options.hold_us > 0:
        parser.error("--hold-us must be positive")
    options.codes = [word.split(",") for word in options.code]
    if any(not output for outputs in options.codes for output in outputs):
        parser.error("--code takes output names joined by commas")
    return options


def main():
    options = arguments()
    folder = os.environ.get("SIGNOFF_DIR", "")
    try:
        vdd = supply()
        failures, highest = count(os.path.join(folder, options.waves), vdd, options.clock,
                                  options.hold_us * 1e-6, options.codes)
        seconds = analysis_seconds(os.path.join(folder, options.runtime)) if options.runtime else None
    except BenchError as error:
        print(f"hold_count: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"highest_mv = {highest * 1000:.4g}")
    if seconds is not None:
        print(f"seconds = {seconds:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
