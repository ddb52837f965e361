import argparse
import math
import os
import re
import sys

HIGH = 0.9
LOW = 0.1


class BenchError(Exception):
    pass


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def column_name(header):
    match = re.fullmatch(r"v\((.+)\)", header.lower())
    return match.group(1) if match else header.lower()


def read_waves(path):
    try:
        stream = open(path)
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")

    # rows are converted as they are read, since a long bench writes some hundred megabytes
    names = None
    rows = []
    with stream:
        for number, line in enumerate(stream, start=1):
            fields = line.split()
            if not fields:
                continue
            if names is None:
                if all(is_number(field) for field in fields):
                    raise BenchError(f"{path} has no header line of vector names")
                names = [column_name(field) for field in fields]
                continue
            if len(fields) != len(names):
                raise BenchError(f"{path}:{number}: {len(fields)} values where the header names {len(names)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise BenchError(f"{path}:{number}: not a number in '{' '.join(fields)}'")
            if not all(math.isfinite(value) for value in values):
                raise BenchError(f"{path}:{number}: a value is not finite")
            rows.append(values)
    if names is None:
        raise BenchError(f"{path} is empty")
    return names, rows


def column(names, name, path):
    if name.lower() not in names:
        raise BenchError(f"{path} has no column for {name}")
    return names.index(name.lower())


# the last row above 0.9 of VDD in each stretch of CLK above half VDD; a stretch that is high at the
# first row or still high at the last has no rising or no falling edge, and is not an evaluate phase
def sample_rows(rows, clock, vdd):
    samples = []
    risen = False
    last_high = None
    was_high = True
    for index, row in enumerate(rows):
        is_high = row[clock] > vdd / 2
        if is_high and not was_high:
            risen = True
            last_high = None
        if risen and row[clock] >= HIGH * vdd:
            last_high = index
        if risen and was_high and not is_high:
            if last_high is None:
                raise BenchError(f"the clock falls at {row[0]:.4g} s without having reached 0.9 of VDD")
            samples.append(last_high)
            risen = False
        was_high = is_high
    return samples


def judge(rails, vdd):
    high = sum(value > HIGH * vdd for value in rails)
    low = sum(value < LOW * vdd for value in rails)
    return high == 1 and low == len(rails) - 1


def evaluate_samples(names, rows, clock_name, phases, vdd, path):
    samples = sample_rows(rows, column(names, clock_name, path), vdd)
    if len(samples) != phases:
        raise BenchError(f"{clock_name} has {len(samples)} evaluate phases where {phases} are expected")
    return samples


def group_violations(names, rows, samples, groups, vdd, path):
    indices = [[column(names, rail, path) for rail in group] for group in groups]
    violations = 0
    for phase, row in enumerate(samples, start=1):
        for group, columns in zip(groups, indices):
            rails = [rows[row][index] for index in columns]
            if not judge(rails, vdd):
                violations += 1
                levels = ", ".join(f"{rail} {value:.3f} V" for rail, value in zip(group, rails))
                print(f"violation in phase {phase} at {rows[row][0]:.4g} s: {levels}", file=sys.stderr)
    return violations


def count(path, vdd, phases, gates):
    names, rows = read_waves(path)
    violations = 0
    for clock_name, groups in gates:
        samples = evaluate_samples(names, rows, clock_name, phases, vdd, path)
        violations += group_violations(names, rows, samples, groups, vdd, path)
    return violations


def analysis_seconds(path):
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    match = re.search(r"Total analysis time \(seconds\) = (\S+)", text)
    if not match:
        raise BenchError(f"{path} holds no total analysis time")
    try:
        return float(match.group(1))
    except ValueError:
        raise BenchError(f"{path}: the total analysis time '{match.group(1)}' is not a number")


def supply():
    text = os.environ.get("SIGNOFF_VDD", "")
    if not is_number(text) or not float(text) > 0:
        raise BenchError(f"SIGNOFF_VDD is '{text}', not a supply voltage")
    return float(text)


def arguments():
    parser = argparse.ArgumentParser(
        description="Counts the pairs and one-hot groups that do not end an evaluate phase with exactly one rail high.")
    parser.add_argument("waves", help="wrdata file with a header line, relative to SIGNOFF_DIR")
    parser.add_argument("--phases", type=int, required=True, help="evaluate phases that each clock must show")
    parser.add_argument("--gate", nargs="+", action="append", required=True, metavar="NAME",
                        help="a clock column, then one group a word, its rails joined by commas")
    parser.add_argument("--runtime", help="file where ngspice's rusage wrote the total analysis time")
    options = parser.parse_args()

    if options.phases < 1:
        parser.error("--phases must be at least 1")
    options.gates = []
    for words in options.gate:
        groups = [word.split(",") for word in words[1:]]
        if not groups or any(len(group) < 2 for group in groups):
            parser.error(f"--gate {' '.join(words)}: a clock needs groups of two or more rails")
        options.gates.append((words[0], groups))
    return options


def main():
    options = arguments()
    folder = os.environ.get("SIGNOFF_DIR", "")
    try:
        vdd = supply()
        violations = count(os.path.join(folder, options.waves), vdd, options.phases, options.gates)
        seconds = analysis_seconds(os.path.join(folder, options.runtime)) if options.runtime else None
    except BenchError as error:
        print(f"onerail_count: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    if seconds is not None:
        print(f"seconds = {seconds:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
