import argparse
import os
import re
import subprocess
import sys

PATHS = re.compile(r"^paths = (\d+)$")
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)((?:\s+\S+)*)\s*$", re.I)


class BenchError(Exception):
    pass


# the ports of the cell in the netlist that sign-off extracted
def ports_of(netlist, cell):
    try:
        with open(netlist) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read the netlist {netlist}: {error.strerror}")
    for line in lines:
        match = SUBCIRCUIT.match(line)
        if match and match.group(1) == cell:
            return match.group(2).split()
    raise BenchError(f"the netlist {netlist} has no subcircuit {cell}")


def ring_report(options):
    command = [options.weftpad, "ring", "--kit", options.kit, "--gds", options.gds, "--top", options.cell,
               "--net", options.net]
    for supply in options.supply:
        command += ["--supply", supply]
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    except OSError as error:
        raise BenchError(f"cannot run {options.weftpad}: {error.strerror}")
    if result.returncode != 0:
        raise BenchError(f"weftpad ring exited with {result.returncode}: {result.stderr.strip()}")
    lines = result.stdout.splitlines()
    if not lines or not PATHS.match(lines[-1]):
        raise BenchError("weftpad ring did not end with 'paths = N'")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description="The ring check on a strip whose extracted netlist keeps the "
                                     "split supply and the other supplies as ports of their own.")
    parser.add_argument("--weftpad", required=True)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--net", required=True)
    parser.add_argument("--supply", action="append", required=True)
    options = parser.parse_args(argv)

    try:
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            raise BenchError("SIGNOFF_NETLIST is not set")
        ports = ports_of(netlist, options.cell)
        missing = [name for name in [options.net] + options.supply if name not in ports]
        if missing:
            raise BenchError(f"the subcircuit {options.cell} of {netlist} has no port {', '.join(missing)}")
        lines = ring_report(options)
    except BenchError as error:
        print(f"ring_bench: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
