import argparse
import csv
import re
import sys

ROW = "letter_clock_energy"
CORNER = "typ_1p20V_25C"
DRIVER_OUTPUT = "X"
DRIVER_INPUT = "A"
BOUND = 0.3

# the kit's junction capacitance per area and per STI edge, which the typical models scale by 1
JUNCTION = re.compile(r"cjor(bot|sti)\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_(nmos|pmos)_cjor(?:bot|sti)'")
NUMBER = re.compile(r"(\d+\.?\d*(?:e[-+]?\d+)?)([munpf]?)$", re.I)
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class HandError(Exception):
    pass


def read(path):
    try:
        with open(path) as stream:
            return stream.read()
    except OSError as error:
        raise HandError(f"cannot read {path}: {error.strerror}")


def spice_value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise HandError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def simulated_energy(path):
    rows = [row for row in csv.DictReader(read(path).splitlines())
            if row.get("row") == ROW and (row.get("where") or "").split()[:1] == [CORNER]]
    if len(rows) != 1:
        raise HandError(f"{path} holds {len(rows)} values of {ROW} at {CORNER} where one is expected")
    try:
        return float(rows[0]["value"]) * 1e-15
    except (TypeError, ValueError):
        raise HandError(f"{path}: the value of {ROW} is '{rows[0]['value']}', not a number")


def subcircuit(path, name):
    text = read(path)
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.I | re.M | re.S)
    if not match:
        raise HandError(f"{path} holds no subcircuit {name}")
    return match.group(1).split(), [line.split() for line in match.group(2).splitlines() if line.strip()]


# The driver charges its output and its inner nets from its own supply, through the wiring capacitance that
# touches them, the drains on them and the gates on the inner nets. Its input is driven by the bench's source.
def driver_capacitance(path, driver, junction):
    ports, lines = subcircuit(path, driver)
    if DRIVER_OUTPUT not in ports or DRIVER_INPUT not in ports:
        raise HandError(f"{path}: {driver} has ports {ports}, without {DRIVER_OUTPUT} and {DRIVER_INPUT}")
    supplies = {port for port in ports if port not in (DRIVER_OUTPUT, DRIVER_INPUT)}
    wiring = drains = gate_width = 0.0
    for fields in lines:
        where = f"{path}: {' '.join(fields)}"
        if fields[0].lower().startswith("c") and len(fields) == 4:
            if {fields[1], fields[2]} - supplies - {DRIVER_INPUT}:
                wiring += spice_value(fields[3], where)
        elif fields[0].lower().startswith("x") and len(fields) > 5:
            model = fields[5]
            kind = "nmos" if "nmos" in model else "pmos" if "pmos" in model else None
            if kind is None:
                raise HandError(f"{where}: no MOS model")
            values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            if "w" not in values:
                raise HandError(f"{where}: no w")
            if fields[2] not in ports:
                gate_width += spice_value(values["w"], where)
            for terminal, area, perimeter in ((fields[1], "ad", "pd"), (fields[3], "as", "ps")):
                if terminal in supplies:
                    continue
                if area not in values or perimeter not in values:
                    raise HandError(f"{where}: no {area} or {perimeter}")
                drains += (spice_value(values[area], where) * junction[kind, "bot"]
                           + spice_value(values[perimeter], where) * junction[kind, "sti"])
        else:
            raise HandError(f"{where}: neither a capacitor nor a device")
    return wiring, drains, gate_width


def cell_width(path, cell):
    _, lines = subcircuit(path, cell)
    widths = [spice_value(field[2:], path) for fields in lines for field in fields if field.lower().startswith("w=")]
    if not widths:
        raise HandError(f"{path}: {cell} has no device widths")
    return sum(widths)


def junction_capacitance(path):
    found = {}
    for bottom, value, kind in JUNCTION.findall(read(path)):
        found.setdefault((kind, bottom), float(value))
    if len(found) != 4:
        raise HandError(f"{path} gives {len(found)} of the four junction capacitances of sg13_lv_nmos and sg13_lv_pmos")
    return found


def pin_capacitance(path, cell, pin):
    text = read(path)
    if not re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)", text):
        raise HandError(f"{path} does not give its capacitance in pF")
    start = re.search(rf"cell\s*\(\s*\"?{cell}\"?\s*\)", text)
    if not start:
        raise HandError(f"{path} has no cell {cell}")
    block = text[start.end():]
    following = re.search(r"\n\s*cell\s*\(", block)
    block = block[:following.start()] if following else block
    match = re.search(rf"pin\s*\(\s*\"?{pin}\"?\s*\)\s*\{{[^}}]*?capacitance\s*:\s*([0-9.eE+-]+)\s*;", block)
    if not match:
        raise HandError(f"{path}: {cell} has no capacitance on pin {pin}")
    return float(match.group(1)) * 1e-12


# the cell of each instance of the library whose pins include the clock net
def clocked_cells(path, clock):
    cells = []
    for line in read(path).splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1].startswith("wp_") and clock in fields[1:-1]:
            cells.append(fields[-1])
    if not cells:
        raise HandError(f"{path} has no cell on the clock net {clock}")
    return cells


def arguments():
    parser = argparse.ArgumentParser(
        description="Compares the clock buffer's energy per cycle in the letter's case with C V^2 of all it charges.")
    parser.add_argument("--values", required=True, help="sign-off's spec/values.csv")
    parser.add_argument("--cells", required=True, help="the cells.spice of the letter bench's typical run")
    parser.add_argument("--deck", required=True, help="the letter bench's deck")
    parser.add_argument("--liberty", required=True, help="the library's Liberty at the typical corner")
    parser.add_argument("--kit-liberty", required=True, help="the kit's standard cell Liberty at the typical corner")
    parser.add_argument("--kit-cdl", required=True, help="the kit's standard cell schematics")
    parser.add_argument("--models", required=True, help="the kit's model file of sg13_lv_nmos and sg13_lv_pmos")
    parser.add_argument("--clock", default="clk", help="the clock net at the cells' pins")
    parser.add_argument("--driver", default="sg13g2_buf_8", help="the clock buffer's cell")
    parser.add_argument("--reference", default="sg13g2_inv_1",
                        help="the kit's cell whose input capacitance per device width gives the driver's inner gates")
    parser.add_argument("--vdd", type=float, default=1.2)
    return parser.parse_args()


def main():
    options = arguments()
    try:
        simulated = simulated_energy(options.values)
        junction = junction_capacitance(options.models)
        wiring, drains, gate_width = driver_capacitance(options.cells, options.driver, junction)
        cells = clocked_cells(options.deck, options.clock)
        load = sum(pin_capacitance(options.liberty, cell, "CLK") for cell in cells)
        per_width = pin_capacitance(options.kit_liberty, options.reference, "A") / cell_width(options.kit_cdl,
                                                                                             options.reference)
        gates = gate_width * per_width
    except HandError as error:
        print(f"clock_hand: {error}", file=sys.stderr)
        return 1

    total = load + gates + wiring + drains
    hand = total * options.vdd ** 2
    ratio = hand / simulated
    print(f"clock pins of {len(cells)} cells {load * 1e15:.2f} fF, gates on inner nets {gates * 1e15:.2f} fF, "
          f"driver wiring {wiring * 1e15:.2f} fF, drains {drains * 1e15:.2f} fF")
    print(f"C V^2 {hand * 1e15:.1f} fJ, simulated {simulated * 1e15:.1f} fJ per cycle, ratio {ratio:.3f}")
    if abs(ratio - 1) > BOUND:
        print(f"clock_hand: the hand figure differs from the simulation by more than {BOUND:.0%}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
