# Ring check cases

Each file describes a small layout that `tests/unit/test_ring.cpp` writes as a GDS with `gds::write` into a temporary folder before it runs the ring check on it. No GDS is kept here. `test_ring --write DIR` writes every case as `DIR/NAME.gds`, and CTest gives two of them to `tests/ring/compare_ring.py`.

The layouts model a strip of pad ring cells at a small scale, with the three cells of `cells.txt`.

| cell | width | content |
|---|---|---|
| pad | 20 um | vss on Metal3 from y 24 to 28, vdd on Metal3 from y 18 to 22, and an NWell strip from y 2 to 8 whose well tap and contact tie it to a Metal1 strip, which Via1, Metal2 and Via2 tie to vdd |
| segment | 20 um | the pad with VDD_ADD in place of vdd |
| break | 4 um | vss only, so that vdd and the well strip are cut |

The clean strip is pad, break, segment, break and pad, placed at x 0, 20, 24, 44 and 48 um. Most cases change one part of it.

## Format

A line holds one item, and `#` starts a comment to the end of the line. Lengths are in um and become whole nm.

| line | meaning |
|---|---|
| include FILE | the lines of another case file, named relative to this one |
| structure NAME | a new structure, which holds the items up to the next structure line |
| rect LAYER X0 Y0 X1 Y1 | a rectangle from one corner to the other |
| text LAYER STRING X Y | a text at a point |
| place NAME X Y [mirror] [angle A] | a reference to a structure, mirrored about x before it is turned by A degrees |

A layer is the kit's layer properties name, such as Metal3.drawing or Metal3.text, or a pair of numbers such as 999/0. The library takes its name from the file. The top is the one structure that no other references, so a case defines only the structures that it uses.

## Cases

The check runs with `--net VDD_ADD --supply vdd --supply vss` unless the table says otherwise.

| file | content | result |
|---|---|---|
| clean.txt | the clean strip | no path |
| well_whole.txt | the right break keeps the well strip whole | one path, the NWell of that break |
| metal3_bridge.txt | a Metal3 bar of the top across the left break at the height of vdd | one path, the bar in the top |
| two_bridges_metal3_left.txt | the bar on the left break and the well whole in the right one, with the right pad mirrored and turned | two paths, the bar first |
| two_bridges_metal3_right.txt | the same with the sides exchanged | two paths, the bar first |
| gate.txt | a diffusion outside the well from VDD_ADD to vss, crossed by a gate | no path |
| channel.txt | the same diffusion without the gate | one path inside the segment, the diffusion among its bridge shapes |
| pdiff.txt | a p-type diffusion tied to vss inside VDD_ADD's well | no path |
| ndiff.txt | the same diffusion without pSD, which makes it a well tap | one path |
| poly_resistor.txt | GatPoly under a PolyRes marker from VDD_ADD to vss | one path through the GatPoly |
| no_break.txt | the pad beside the segment with no break, the pad mirrored and turned | two paths, each the touching pair where the owner changes, on Metal3 and on NWell |
| pin_over_drawing.txt | the segment beside the pad, each with a Metal3 pin shape over its vdd or VDD_ADD rail | two paths, on Metal3 and on NWell, although the rails touch four times |
| corner_touch.txt | two Metal3 squares that touch at one corner, labelled on their outer edges, checked with `--supply vdd` | one path, the touching pair |
| both_labels.txt | one Metal3 square with both labels, checked with `--supply vdd` | one path, the square itself |
| two_tops.txt | two structures that no other references | fails without `--top` |
| unknown_layer.txt | a rectangle of the top on 999/0 | fails, naming the layer |
| label_on_nothing.txt | a VDD_ADD text of the top on empty space | fails |

The unit test adds a truncated copy of the clean case, which must fail, and the clean case checked with `--supply iovdd` as well, which no shape carries and which must fail too.

`one_path_to_vdd.sh` stands in for the weftpad binary in a CTest case of `tests/ring/compare_ring.py`. It reports one path to vdd whatever it is given, so that the comparison must fail on the clean case, where KLayout finds no short.

`wp_railbreak_well_whole.pad` describes the rail-break of `cells/wp_railbreak` with the vdd well strip left whole. `make check` draws it, places the ring test strip with it, and compares the ring check with KLayout's extraction on that strip, where both must find VDD_ADD joined to vdd, as well as on the clean strip, where both must find nothing.
