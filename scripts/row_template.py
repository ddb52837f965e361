import collections
import os
import sys

import klayout.db as db

import kit_layers

FIGURES = [
    "nwell_bottom",
    "nwell_top",
    "nwell_beyond_side",
    "pmos_implant_bottom",
    "pmos_implant_top",
    "pmos_implant_beyond_side",
    "tap_implant_bottom",
    "tap_implant_top",
    "tap_implant_beyond_side",
    "substrate_tap_bottom",
    "substrate_tap_top",
    "well_tap_bottom",
    "well_tap_top",
    "vss_rail_bottom",
    "vss_rail_top",
    "vdd_rail_bottom",
    "vdd_rail_top",
    "boundary_height",
]
RAILS = ["vss_rail_bottom", "vss_rail_top", "vdd_rail_bottom", "vdd_rail_top"]

LAYERS = {
    "BOUNDARY": "prBoundary.boundary",
    "NWELL": "NWell.drawing",
    "PSD": "pSD.drawing",
    "ACTIV": "Activ.drawing",
    "METAL1": "Metal1.drawing",
    "METAL1_PIN": "Metal1.pin",
    "METAL1_TEXT": "Metal1.text",
}

NUMBERS = {}

THIN_TAP_UM = 0.4
THIN_RAIL_UM = 0.5


def fail(message):
    print(f"row_template: {message}", file=sys.stderr)
    sys.exit(1)


def layer_numbers(path):
    numbers = kit_layers.read(path, fail)
    found = {}
    for key, name in LAYERS.items():
        if name not in numbers:
            fail(f"{path} has no layer {name}")
        found[key] = numbers[name]
    return found


def merged(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def across(region, frame):
    return [
        polygon.bbox()
        for polygon in region.each()
        if polygon.bbox().left <= frame.left and polygon.bbox().right >= frame.right
    ]


def pick(boxes, upper, middle):
    chosen = [box for box in boxes if (box.center().y > middle) == upper]
    if not chosen:
        return None
    return max(chosen, key=lambda box: box.area())


def beyond(box, frame):
    return min(frame.left - box.left, box.right - frame.right)


def microns(value, dbu):
    return f"{round(value * dbu * 1000) / 1000:.3f}"


def pin_rail(layout, cell, frame, name):
    index = layout.find_layer(*NUMBERS["METAL1_TEXT"])
    if index is None:
        return None
    pins = across(merged(layout, cell, NUMBERS["METAL1_PIN"]), frame)
    for shape in cell.shapes(index).each():
        if not shape.is_text() or shape.text.string != name:
            continue
        spot = db.Point(shape.text.x, shape.text.y)
        for box in pins:
            if box.contains(spot):
                return box
    return None


def measure(layout, cell, thin_tap, thin_rail):
    found = {}
    pins = {}
    frame = merged(layout, cell, NUMBERS["BOUNDARY"]).bbox()
    if frame.empty():
        return found, pins
    middle = frame.center().y
    found["boundary_height"] = frame.height()

    # well and implants
    well = merged(layout, cell, NUMBERS["NWELL"]).bbox()
    if not well.empty():
        found["nwell_bottom"] = well.bottom
        found["nwell_top"] = well.top
        found["nwell_beyond_side"] = beyond(well, frame)

    implants = across(merged(layout, cell, NUMBERS["PSD"]), frame)
    for prefix, upper in (("pmos_implant", True), ("tap_implant", False)):
        box = pick(implants, upper, middle)
        if box is not None:
            found[f"{prefix}_bottom"] = box.bottom
            found[f"{prefix}_top"] = box.top
            found[f"{prefix}_beyond_side"] = beyond(box, frame)

    # thin Activ taps
    taps = [box for box in across(merged(layout, cell, NUMBERS["ACTIV"]), frame) if box.height() < thin_tap]
    for prefix, upper in (("well_tap", True), ("substrate_tap", False)):
        box = pick(taps, upper, middle)
        if box is not None:
            found[f"{prefix}_bottom"] = box.bottom
            found[f"{prefix}_top"] = box.top

    # thin Metal1 rails
    strips = [box for box in across(merged(layout, cell, NUMBERS["METAL1"]), frame) if box.height() < thin_rail]
    for prefix, upper in (("vdd_rail", True), ("vss_rail", False)):
        box = pick(strips, upper, middle)
        if box is not None:
            found[f"{prefix}_bottom"] = box.bottom
            found[f"{prefix}_top"] = box.top

    # rails from pins
    for prefix, name in (("vdd_rail", "VDD"), ("vss_rail", "VSS")):
        box = pin_rail(layout, cell, frame, name)
        if box is not None:
            pins[f"{prefix}_bottom"] = box.bottom
            pins[f"{prefix}_top"] = box.top

    return found, pins


def main():
    if len(sys.argv) != 2:
        fail("usage: row_template.py OUTPUT")
    output = sys.argv[1]

    # kit cell library
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        fail("PDK_ROOT is not set")
    NUMBERS.update(layer_numbers(os.path.join(kit, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")))
    gds = os.path.join(kit, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")
    if not os.path.isfile(gds):
        fail(f"there is no file {gds}")

    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail(f"cannot read {gds}: {error}")
    thin_tap = round(THIN_TAP_UM / layout.dbu)
    thin_rail = round(THIN_RAIL_UM / layout.dbu)

    # top cells other than fillers and decaps
    cells = [
        cell
        for cell in layout.each_cell()
        if not cell.parent_cells() and "fill" not in cell.name and "decap" not in cell.name
    ]
    if not cells:
        fail(f"{gds} has no cell other than fillers and decaps")

    # the kit's cells merge their rails with the cell's own Metal1, so the pins may have to stand in
    counts = {name: collections.Counter() for name in FIGURES}
    pin_counts = {name: collections.Counter() for name in RAILS}
    for cell in cells:
        found, pins = measure(layout, cell, thin_tap, thin_rail)
        for name, value in found.items():
            counts[name][value] += 1
        for name, value in pins.items():
            pin_counts[name][value] += 1
    if any(sum(counts[name].values()) * 2 < len(cells) for name in RAILS):
        counts.update(pin_counts)

    short = [name for name in FIGURES if sum(counts[name].values()) * 2 < len(cells)]
    if short:
        fail(f"found in fewer than half of the {len(cells)} cells of {gds}: {', '.join(short)}")

    # most common figure of each
    lines = ["# generated by scripts/row_template.py from the kit's sg13g2_stdcell GDS; do not edit"]
    for name in FIGURES:
        value, _ = counts[name].most_common(1)[0]
        lines.append(f"{name} {microns(value, layout.dbu)}")

    folder = os.path.dirname(output)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(output, "w") as stream:
        stream.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
