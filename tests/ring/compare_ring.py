#!/usr/bin/env python3

import argparse
import os
import re
import subprocess
import sys

_PATH = re.compile(r"^path (\d+) from (\S+) to (.+)$")
_COUNT = re.compile(r"^(paths|shorts) = (\d+)$")
_SHORT = re.compile(r"^short (\S+) (\S+)$")


class Mismatch(Exception):
    """A run that failed, or output that cannot be read."""


def run(command):
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    if result.returncode != 0:
        raise Mismatch("%s exited with %d: %s" % (os.path.basename(command[0]), result.returncode,
                                                   result.stderr.strip()))
    lines = result.stdout.splitlines()
    if not lines:
        raise Mismatch("%s printed nothing" % " ".join(command))
    return lines


def counted(lines, word, what):
    """The count of the last line, which must match the items found."""
    match = _COUNT.match(lines[-1])
    if not match or match.group(1) != word:
        raise Mismatch("the last line of %s is not '%s = N': %r" % (what, word, lines[-1]))
    return int(match.group(2))


def weftpad_supplies(lines):
    """The supplies that the paths of `weftpad ring` end at."""
    supplies = set()
    paths = 0
    for line in lines[:-1]:
        match = _PATH.match(line)
        if match:
            paths += 1
            supplies.update(match.group(3).split(" and "))
        elif not line.startswith("  bridge "):
            raise Mismatch("weftpad ring printed a line that is neither a path nor a bridge: %r" % line)
    if counted(lines, "paths", "weftpad ring") != paths:
        raise Mismatch("weftpad ring counts %s paths but lists %d" % (lines[-1].split()[-1], paths))
    return supplies


def klayout_supplies(lines):
    supplies = set()
    for line in lines[:-1]:
        match = _SHORT.match(line)
        if not match:
            raise Mismatch("klayout_ring.py printed a line that is not a short: %r" % line)
        supplies.add(match.group(2))
    if counted(lines, "shorts", "klayout_ring.py") != len(supplies):
        raise Mismatch("klayout_ring.py counts %s shorts but lists %d" % (lines[-1].split()[-1], len(supplies)))
    return supplies


def named(supplies):
    return ", ".join(sorted(supplies)) or "no supply"


def main(argv):
    parser = argparse.ArgumentParser(
        description="Compare the supplies that weftpad ring reaches with those that KLayout's extraction joins.")
    parser.add_argument("--weftpad", required=True, help="the weftpad binary")
    parser.add_argument("--kit", required=True, help="the kit's root folder, $PDK_ROOT/ihp-sg13g2")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--top", default="")
    parser.add_argument("--net", required=True)
    parser.add_argument("--supply", action="append", required=True)
    parser.add_argument("--expect", action="append", required=True,
                        help="a supply that both must reach, or none; agreeing on anything else fails too")
    options = parser.parse_args(argv)
    expected = set(options.expect) - {"none"}
    if "none" in options.expect and expected:
        parser.error("--expect none cannot stand beside a supply")

    shared = ["--kit", options.kit, "--gds", options.gds, "--net", options.net]
    if options.top:
        shared += ["--top", options.top]
    for supply in options.supply:
        shared += ["--supply", supply]
    klayout = os.path.join(os.path.dirname(os.path.abspath(__file__)), "klayout_ring.py")
    try:
        ours = weftpad_supplies(run([options.weftpad, "ring"] + shared))
        theirs = klayout_supplies(run([sys.executable, klayout] + shared))
    except Mismatch as e:
        print("compare_ring.py: %s: %s" % (options.gds, e), file=sys.stderr)
        return 1
    if ours != theirs:
        print("compare_ring.py: %s: weftpad ring reaches %s, KLayout joins %s to %s" %
              (options.gds, named(ours), options.net, named(theirs)), file=sys.stderr)
        return 1
    if ours != expected:
        print("compare_ring.py: %s: both reach %s, where %s was expected" % (options.gds, named(ours), named(expected)),
              file=sys.stderr)
        return 1
    print("%s: both reach %s" % (options.gds, named(ours)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
