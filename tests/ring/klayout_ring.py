#!/usr/bin/env python3

import argparse
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

CONDUCTORS = ["NWell", "GatPoly", "Activ", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4",
              "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
CHAIN = CONDUCTORS[CONDUCTORS.index("Metal1"):]
LABEL_PURPOSES = ("text", "label", "pin")


class Failure(Exception):
    """A reason why the nets cannot be extracted."""


def layer_table(kit):
    """The kit's layer numbers by name, such as Metal1.drawing, from its sg13g2.lyp."""
    path = os.path.join(kit, "libs.tech", "klayout", "tech", "sg13g2.lyp")
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as e:
        raise Failure("%s: cannot read the kit's layer table: %s" % (path, e))
    table = {}
    for properties in root.iter("properties"):
        name = (properties.findtext("name") or "").strip()
        match = re.search(r"(\d+)\s*/\s*(\d+)", properties.findtext("source") or "")
        if "." in name and match and name not in table:
            table[name] = (int(match.group(1)), int(match.group(2)))
    if not table:
        raise Failure("%s: no layers" % path)
    return table


def top_cell(layout, name, path):
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise Failure("%s: no structure '%s' (--top)" % (path, name))
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Failure("%s: %d structures that no other references; give the top with --top" % (path, len(tops)))
    return tops[0]


def shorts(options):
    """The supplies that share a net with the --net, in the order of the options."""
    import klayout.db as db

    table = layer_table(options.kit)
    layout = db.Layout()
    try:
        layout.read(options.gds)
    except Exception as e:  # KLayout raises RuntimeError with the reader's message
        raise Failure("%s: KLayout cannot read it: %s" % (options.gds, e))
    top = top_cell(layout, options.top, options.gds)

    # Flat, so that every net is one of the top circuit and probe_net finds it there.
    top.flatten(-1, True)

    def index(name):
        return layout.layer(*table[name]) if name in table else None

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    # derived layers are registered before they are connected, the layers of make_layer already are
    regions = {}
    for name in CONDUCTORS:
        region = l2n.make_layer(index(name + ".drawing"), name)
        if name + ".pin" in table:
            region = region + l2n.make_layer(index(name + ".pin"), name + "_pin")
            l2n.register(region, name + "_conductor")
        regions[name] = region

    # Diffusion conducts away from gates only, and its n-type part inside the well is a tap into the well.
    activ = regions.pop("Activ")
    diffusion = activ - regions["GatPoly"]
    tap = (diffusion - l2n.make_layer(index("pSD.drawing"), "pSD")) & regions["NWell"]
    l2n.register(diffusion, "diffusion")
    l2n.register(tap, "tap")
    regions["Activ"] = diffusion
    regions["tap"] = tap

    for region in regions.values():
        l2n.connect(region)
    for lower, upper in zip(CHAIN, CHAIN[1:]):
        l2n.connect(regions[lower], regions[upper])
    for other in ("Metal1", "GatPoly", "Activ"):
        l2n.connect(regions["Cont"], regions[other])
    l2n.connect(regions["tap"], regions["NWell"])
    l2n.connect(regions["tap"], regions["Activ"])

    label_layers = []
    for name in CONDUCTORS:
        for purpose in LABEL_PURPOSES:
            full = name + "." + purpose
            if full not in table:
                continue
            texts = l2n.make_text_layer(index(full), full.replace(".", "_") + "_texts")
            targets = [regions["Activ"], regions["tap"]] if name == "Activ" else [regions[name]]
            for target in targets:
                l2n.connect(target, texts)
            label_layers.append((full, table[full], targets))
    l2n.extract_netlist()

    wanted = [options.net] + options.supply
    nets = {name: set() for name in wanted}
    for full, (layer, datatype), targets in label_layers:
        it = db.RecursiveShapeIterator(layout, top, layout.layer(layer, datatype))
        it.shape_flags = db.Shapes.STexts
        while not it.at_end():
            text = it.shape().text
            if text.string in nets:
                at = it.trans() * text.trans.disp
                found = [l2n.probe_net(target, db.Point(at.x, at.y)) for target in targets]
                found = [net for net in found if net is not None]
                if not found:
                    raise Failure("%s: the label '%s' on %s at %.3f %.3f touches no shape" %
                                  (options.gds, text.string, full, at.x / 1000, at.y / 1000))
                nets[text.string].update(net.cluster_id for net in found)
            it.next()
    for name in wanted:
        if not nets[name]:
            raise Failure("%s: no shape carries the label '%s'" % (options.gds, name))
    return [supply for supply in options.supply if nets[supply] & nets[options.net]]


def main(argv):
    parser = argparse.ArgumentParser(description="The supplies that share a net with --net, by KLayout's extraction.")
    parser.add_argument("--kit", required=True, help="the kit's root folder, $PDK_ROOT/ihp-sg13g2")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--top", default="")
    parser.add_argument("--net", required=True)
    parser.add_argument("--supply", action="append", required=True)
    options = parser.parse_args(argv)
    try:
        found = shorts(options)
    except Failure as e:
        print("klayout_ring.py: %s" % e, file=sys.stderr)
        return 1
    for supply in found:
        print("short %s %s" % (options.net, supply))
    print("shorts = %d" % len(found))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
