import argparse
import os
import re
import shutil
import subprocess
import sys

FIGURE = re.compile(r"^(\w+) = (-?\d+)$")


class TestbenchError(Exception):
    pass


def expectation(text):
    name, separator, value = text.partition("=")
    if not separator or not re.fullmatch(r"\w+", name) or not re.fullmatch(r"\d+", value):
        raise argparse.ArgumentTypeError(f"'{text}' is not NAME=COUNT")
    return name, int(value)


def run(command, **options):
    try:
        return subprocess.run(command, capture_output=True, text=True, **options)
    except OSError as error:
        raise TestbenchError(f"cannot run {command[0]}: {error.strerror}")


def copy_sources(sources, root, work):
    copies = []
    for source in sources:
        relative = os.path.relpath(os.path.abspath(source), root)
        if relative.startswith(".."):
            raise TestbenchError(f"{source} is outside {root}")
        if not os.path.isfile(source):
            raise TestbenchError(f"{source} does not exist")
        copy = os.path.join(work, relative)
        os.makedirs(os.path.dirname(copy), exist_ok=True)
        shutil.copyfile(source, copy)
        copies.append(copy)
    return copies


def apply_patch(patch, work):
    if not os.path.isfile(patch):
        raise TestbenchError(f"{patch} does not exist")
    with open(patch) as stream:
        result = run(["patch", "-p0", "--forward", "--batch", "-d", work], stdin=stream)
    if result.returncode != 0:
        raise TestbenchError(f"{patch} does not apply:\n{result.stdout}{result.stderr}")


def figures_of(output):
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = int(match.group(2))
    return figures


def judge(expected, figures, status):
    problems = []
    for name, value in expected:
        if name not in figures:
            problems.append(f"the testbench printed no {name}")
        elif figures[name] != value:
            problems.append(f"{name} = {figures[name]}, expected {value}")
    failing = any(value != 0 for _, value in expected)
    if failing and status == 0:
        problems.append("the testbench passed where its figures say it must fail")
    if not failing and status != 0:
        problems.append(f"the simulation exited with status {status}")
    return problems


def main():
    parser = argparse.ArgumentParser(description="compile and run one Icarus testbench, and compare its figures")
    parser.add_argument("--top", required=True)
    parser.add_argument("--root", required=True, help="the project's root, against which a patch applies")
    parser.add_argument("--work", required=True, help="a folder of its own, emptied first")
    parser.add_argument("--patch", help="a deliberate test bug to apply to the copies of the sources")
    parser.add_argument("--expect", type=expectation, action="append", required=True, metavar="NAME=COUNT")
    parser.add_argument("--library", action="append", default=[],
                        help="a model file from outside the project, compiled where it stands and never patched")
    parser.add_argument("sources", nargs="+")
    arguments = parser.parse_args()

    try:
        shutil.rmtree(arguments.work, ignore_errors=True)
        os.makedirs(arguments.work)
        copies = copy_sources(arguments.sources, arguments.root, arguments.work)
        if arguments.patch:
            apply_patch(arguments.patch, arguments.work)

        for library in arguments.library:
            if not os.path.isfile(library):
                raise TestbenchError(f"{library} does not exist")

        compiled = os.path.join(arguments.work, arguments.top + ".vvp")
        result = run(["iverilog", "-g2012", "-gspecify", "-s", arguments.top, "-o", compiled] + arguments.library + copies)
        if result.returncode != 0:
            raise TestbenchError(f"iverilog failed:\n{result.stderr}")

        result = run(["vvp", "-n", compiled])
        sys.stdout.write(result.stdout)
        sys.stderr.write(result.stderr)
        problems = judge(arguments.expect, figures_of(result.stdout), result.returncode)
    except TestbenchError as error:
        print(f"run_testbench: {error}", file=sys.stderr)
        return 1

    for problem in problems:
        print(f"run_testbench: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
