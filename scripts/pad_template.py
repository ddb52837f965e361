import collections
import os
import re
import sys

import klayout.db as db

import kit_layers

# drawn bands that run across every pad, filler and corner of the ring
BAND_LAYERS = [
    "NWell.drawing",
    "Activ.drawing",
    "pSD.drawing",
    "Substrate.drawing",
    "Metal1.drawing",
    "Metal3.drawing",
    "Metal4.drawing",
    "Metal5.drawing",
    "TopMetal1.drawing",
    "TopMetal2.drawing",
]

# the kit's LEF names the supply of each rail band on these
PIN_LAYERS = {
    "Metal3.drawing": "Metal3",
    "Metal4.drawing": "Metal4",
    "Metal5.drawing": "Metal5",
    "TopMetal1.drawing": "TopMetal1",
    "TopMetal2.drawing": "TopMetal2",
}

# layers through which a pad ties its bands to its supplies
CHAIN = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1",
         "TopVia2", "TopMetal2"]

FILLER = re.compile(r"^sg13g2_Filler\d+$")
PAD = "sg13g2_IOPadIOVss"
SITE = "sg13g2_ioSite"
LEAST_FILLER_UM = 5.0
EDGE_UM = 1.0


def fail(message):
    print(f"pad_template: {message}", file=sys.stderr)
    sys.exit(1)


def lef_macros(path):
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    sites = {}
    for match in re.finditer(r"\bSITE\s+(\S+)(.*?)\bEND\s+\1\b", text, re.S):
        size = re.search(r"\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(2))
        if size:
            sites[match.group(1)] = (float(size.group(1)), float(size.group(2)))
    macros = {}
    for match in re.finditer(r"\bMACRO\s+(\S+)(.*?)\bEND\s+\1\b", text, re.S):
        pins = []
        for pin in re.finditer(r"\bPIN\s+(\S+)(.*?)\bEND\s+\1\b", match.group(2), re.S):
            layer = None
            for line in pin.group(2).splitlines():
                words = line.replace(";", " ").split()
                if words[:1] == ["LAYER"]:
                    layer = words[1]
                elif words[:1] == ["RECT"] and layer:
                    pins.append((pin.group(1), layer, *[float(word) for word in words[1:5]]))
        macros[match.group(1)] = pins
    return sites, macros


def bands_of(layout, cell, numbers):
    frame = db.Region(cell.begin_shapes_rec(layout.layer(*numbers["prBoundary.boundary"]))).bbox()
    if frame.empty():
        fail(f"{cell.name} has no prBoundary")
    found = []
    for name in BAND_LAYERS:
        region = db.Region(cell.begin_shapes_rec(layout.layer(*numbers[name]))).merged()
        for polygon in region.each():
            box = polygon.bbox()
            if polygon.is_box() and box.width() >= frame.width() / 2:
                found.append((name, box.bottom, box.top, frame.left - box.left, box.right - frame.right))
    return tuple(sorted(found))


def contact_margin(layout, cell, numbers):
    frame = db.Region(cell.begin_shapes_rec(layout.layer(*numbers["prBoundary.boundary"]))).bbox()
    contacts = db.Region(cell.begin_shapes_rec(layout.layer(*numbers["Cont.drawing"])))
    if contacts.is_empty():
        return None
    box = contacts.bbox()
    return min(box.left - frame.left, frame.right - box.right)


# Pad shapes are tied to their supplies through via stacks and contacts, and only the n-type diffusion
# inside the well conducts into it.
def extracted_pad(layout, cell, numbers):
    extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def make(name):
        return extraction.make_layer(layout.layer(*numbers[name]), name)

    activ, poly, implant, well = (make(name) for name in
                                  ("Activ.drawing", "GatPoly.drawing", "pSD.drawing", "NWell.drawing"))
    contact = make("Cont.drawing")
    diffusion = activ - poly
    tap = (diffusion - implant) & well
    extraction.register(diffusion, "diffusion")
    extraction.register(tap, "tap")
    chain = [make(f"{name}.drawing") for name in CHAIN]
    for layer in chain + [contact, diffusion, tap, well, poly]:
        extraction.connect(layer)
    for lower, upper in zip(chain, chain[1:]):
        extraction.connect(lower, upper)
    for layer in (chain[0], diffusion, poly):
        extraction.connect(contact, layer)
    extraction.connect(tap, well)
    extraction.connect(tap, diffusion)
    for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        extraction.connect(chain[CHAIN.index(name)], make(f"{name}.text"))
    extraction.extract_netlist()
    layers = {"NWell.drawing": well, "Activ.drawing": diffusion, "pSD.drawing": None, "Substrate.drawing": None}
    for name in CHAIN:
        layers[f"{name}.drawing"] = chain[CHAIN.index(name)]
    return extraction, layers


def band_net(extraction, layers, band, dbu):
    name, bottom, top = band[0], band[1], band[2]
    layer = layers.get(name)
    if layer is None:
        return "-"
    names = set()
    middle = (bottom + top) / 2 * dbu
    for step in range(1, 10):
        net = extraction.probe_net(layer, db.DPoint(EDGE_UM * step / 10, middle))
        if net is not None and not net.name.startswith("$") and net.name:
            names.add(net.name)
    if len(names) > 1:
        fail(f"the band of {name} at {bottom * dbu:.3f} to {top * dbu:.3f} um reaches {', '.join(sorted(names))} in {PAD}")
    return names.pop() if names else "-"


def lef_net(pins, band, dbu):
    name, bottom, top = band[0], band[1], band[2]
    routing = PIN_LAYERS.get(name)
    if routing is None:
        return None
    names = {pin for pin, layer, x0, y0, x1, y1 in pins
             if layer == routing and abs(y0 - bottom * dbu) < 1e-4 and abs(y1 - top * dbu) < 1e-4}
    return names.pop() if len(names) == 1 else None


def microns(value, dbu):
    return f"{round(value * dbu * 1000) / 1000:.3f}"


def main():
    if len(sys.argv) != 2:
        fail("usage: pad_template.py OUTPUT")
    output = sys.argv[1]

    kit = os.environ.get("PDK_ROOT")
    if not kit:
        fail("PDK_ROOT is not set")
    root = os.path.join(kit, "ihp-sg13g2")
    numbers = kit_layers.read(os.path.join(root, "libs.tech", "klayout", "tech", "sg13g2.lyp"), fail)
    needed = BAND_LAYERS + ["prBoundary.boundary", "Cont.drawing", "GatPoly.drawing"] + \
        [f"{name}.drawing" for name in CHAIN] + [f"{name}.text" for name in CHAIN if "Via" not in name]
    missing = [name for name in needed if name not in numbers]
    if missing:
        fail(f"the kit's layer properties lack {', '.join(missing)}")
    gds = os.path.join(root, "libs.ref", "sg13g2_io", "gds", "sg13g2_io.gds")
    lef = os.path.join(root, "libs.ref", "sg13g2_io", "lef", "sg13g2_io.lef")
    if not os.path.isfile(gds):
        fail(f"there is no file {gds}")
    sites, macros = lef_macros(lef)
    if SITE not in sites:
        fail(f"{lef} has no site {SITE}")

    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail(f"cannot read {gds}: {error}")
    dbu = layout.dbu

    # the bands common to the wider fillers
    fillers = [cell for cell in layout.each_cell() if FILLER.match(cell.name)
               and db.Region(cell.begin_shapes_rec(layout.layer(*numbers["prBoundary.boundary"]))).bbox().width()
               >= LEAST_FILLER_UM / dbu]
    if not fillers:
        fail(f"{gds} has no filler of {LEAST_FILLER_UM} um or more")
    counts = collections.Counter(bands_of(layout, cell, numbers) for cell in fillers)
    ranked = counts.most_common(2)
    bands = ranked[0][0]
    if len(ranked) > 1 and ranked[1][1] == ranked[0][1]:
        fail(f"no band set is shared by more of the {len(fillers)} fillers of {gds} than any other")
    chosen = [cell for cell in fillers if bands_of(layout, cell, numbers) == bands]
    margins = [margin for margin in (contact_margin(layout, cell, numbers) for cell in chosen) if margin is not None]
    if not margins:
        fail("the fillers that share the bands have no contacts")

    # supplies of the bands, from a kit pad
    pad = layout.cell(PAD)
    if pad is None:
        fail(f"{gds} has no cell {PAD}")
    extraction, layers = extracted_pad(layout, pad, numbers)
    lines = ["# generated by scripts/pad_template.py from the kit's sg13g2_io GDS and LEF; do not edit",
             f"site {SITE} {sites[SITE][0]:.3f} {sites[SITE][1]:.3f}",
             f"contact_margin {microns(min(margins), dbu)}"]
    for band in bands:
        net = band_net(extraction, layers, band, dbu)
        pin = lef_net(macros.get(chosen[0].name, []), band, dbu)
        if pin is not None and pin != net:
            fail(f"the band of {band[0]} at {microns(band[1], dbu)} um is {pin} in the LEF and {net} in {PAD}")
        lines.append(" ".join(["band", band[0]] + [microns(value, dbu) for value in band[1:]] + [net]))

    folder = os.path.dirname(output)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(output, "w") as stream:
        stream.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
