# weftpad

weftpad is a library of dual-rail precharged adder cells for the IHP SG13G2 kit, with a shuttle die to measure them. Its centre is a four-bit carry-lookahead gate in multi-output DCVS logic that builds all four carries and their complements in one cell. Generator, sum, capture latch and clock buffer cells complete a four-bit adder slice, and two slices form an eight-bit adder. The cells use sg13_lv devices at 1.2 V and are drawn in rows of 3.78 um that abut sg13g2_stdcell. For the die, the library also holds a core supply pad with an RC-triggered rail clamp and a rail-break that isolates the adder's supply segment in the pad ring.

The layouts are not drawn by hand. Each cell is described by a stick file that gives its topology without coordinates, and the project's `weftpad` tool compacts it into GDS and LEF using rule values read from the kit's own files.

## Cells

| cell | purpose | state |
|---|---|---|
| wp_gpn_1 | generate, kill and propagate terms of one operand bit | drawn and characterised, and its drawn checks, model checks, one-rail bench and hold bench pass, and it is placed and routed in the demo block |
| wp_cla4_1 | carries C1 to C4 and their complements for four bits | drawn and characterised, and its drawn checks, logic and liberty checks, one-rail bench, hold bench and mismatch bench pass, arcs passes but for items whose slowest state sign-off's sample misses, and it is placed and routed in the demo block |
| wp_dxor2_1 | sum bit, the exclusive OR of a propagate and a carry pair | drawn and characterised, and its drawn checks, model checks, one-rail bench and hold bench pass, and it is placed and routed in the demo block |
| wp_drlatch_1 | capture latch that holds a dual-rail result through precharge | planned |
| wp_pckbuf_4 | precharge clock buffer for one eight-bit adder | planned |
| wp_cla4ref_1 | conventional reference carry gate with the same pins, for comparison | planned |
| wp_padvdd_clamp | core supply pad of the adder supply, with its rail clamp | drawn, clean in the kit's DRC and in LVS, alone and in the ring test strip, and its clamp benches pass at the four pad corners |
| wp_railbreak | pad ring spacer that cuts the core supply and carries the others through | drawn, clean in the kit's DRC alone and in the ring test strip, where the strip's LVS and the ring check pass; its own LVS is a row of the command in `signoff/pending` |
| wp_padfill_*, wp_padcorner | pad filler and corner cells | planned |

The three row cells form the four-bit slice and the eight-bit adder of doc/adder.md, whose Icarus testbenches and extracted ngspice benches pass at both corners, and the routed demo block of doc/demo.md. doc/comparison.md sets the extracted slice beside a static four-bit adder of the kit's cells, `rtl/weftpad_static4.v`, under the same drivers, loads and operands. All signals between the row cells are pairs of wires, a true rail `X` and its complement `X_N`. Both wires are low while `CLK` is low, and exactly one rises while `CLK` is high. The supply pad, the rail-break and the ring test strip of doc/pads.md stand for the pad ring until the die is built. Whatever is not built or not met yet is listed in `signoff/pending`.

## Building and testing

On a fresh machine, with the environment described below, the project is built and tested by two commands.

```
make
make check
```

`make` configures and builds the `weftpad` tool with CMake in `build/cmake`, derives the row template `build/tech/row_template.txt` from the kit's sg13g2_stdcell GDS, and draws every cell of the library into `build/gds` and `build/lef`. The pad-ring cells are drawn from the pad template `build/tech/pad_template.txt`, which it derives from the kit's sg13g2_io GDS, and the ring test strip is placed from them and the kit's pads. It extracts every cell with `signoff extract` into `build/extracted`, characterises the extracted cells at both corners, and writes the Liberty, Verilog and CDL views into `build/lib`, `build/verilog` and `build/cdl`. The characterisation takes most of the time, and is described in doc/characterisation.md. `make views` copies the built views over the committed ones in `views/`. Last, `make` places and routes the demo block `weftpad_demo` with OpenROAD-flow-scripts in `build/demo/flow`, which `make demo` does alone. It copies the flow's final database, GDS, DEF, parasitics and constraints into `build/demo`, and prints an OpenSTA report of the setup and hold checks at the operand pins of the generator gates. doc/demo.md describes the block.

`make check` first does all that `make` does. It then runs the unit tests through CTest, among them the Icarus testbenches of the slice and the eight-bit adder on the committed Verilog models, reads every cell's GDS back with KLayout and compares it with the manifest that the tool wrote beside it, prints the characterisation report and compares the two figures that sign-off does not simulate again with a second simulation of its own, as doc/char_checks.md describes, and prints each cell's device counts. It prints the table of pair lengths that `weftpad pairs` measures in the routed demo block, and runs `signoff run signoff/weftpad.toml`, after which it compares the clock buffer's energy in the comparison with the C V² of everything that the buffer charges. Beside that sign-off, and with its output held until it ends, it compares the ring check with KLayout's own net extraction on the ring test strip and on a strip whose rail-breaks leave the well strip whole, runs the ring check on the rail-break alone between each two of its supplies, runs `signoff run signoff/weftpad_io.toml`, and compares the clamp's trigger figures with their hand calculation. Beside both sign-offs, at the lowest priority, it times every legal state of each cell at three points of the timing tables, the third for the clock arcs alone, and holds each table to the slowest of them. Then it prints the ngspice time of each run of the project's benches, which the bench's own counter wrote during sign-off, and last it builds the datasheets. Both commands print the wall time of each step.

The environment must provide three variables. `PDK_ROOT` names the folder that holds the kit `ihp-sg13g2`, `PYTHON_EXE` names a Python that has KLayout's `klayout` module, and `FLOW_HOME` names the flow folder of OpenROAD-flow-scripts, whose ihp-sg13g2 platform the routed block and its tests use. The Makefile stops at once if any of them is unset. `NPROC` sets the number of compile jobs and the cores of the flow, and defaults to the number of cores.

`.ci/run` is the script that CI runs. It installs the Debian packages that the build needs, checks that the tools which come with the machine image are present, runs `make -j 2 all`, which places and routes the demo block beside the characterisation, and calls `make check` with an empty home folder.

## Tools

| tool | used for | source |
|---|---|---|
| signoff | the project's sign-off | machine image |
| IHP SG13G2 kit | rules, layers, device models, device generators and reference cells, under `$PDK_ROOT/ihp-sg13g2` | machine image |
| KLayout's Python | row and pad templates, the supply pad's layout, GDS read-back and the ring check's second method, at `$PYTHON_EXE` | machine image |
| Magic and Netgen | extraction and LVS, called by `signoff` | machine image |
| ngspice | simulation, called by `signoff` and by the characteriser | machine image |
| OpenSTA, Yosys, Icarus | reading the written Liberty and Verilog in the unit tests, and the Icarus testbenches of the slice, the eight-bit adder and the static adder, the last on the kit's Verilog models | machine image |
| OpenROAD-flow-scripts, OpenROAD | the routed demo block and its OpenSTA report, from `$FLOW_HOME` | machine image |
| CMake, g++ | building the `weftpad` tool | Debian packages |
| Boost 1.83 | Polygon, Graph, PropertyTree and Test | Debian packages |
| reportlab | the datasheets' PDF, under `/usr/bin/python3` | Debian package python3-reportlab |
| patch | applying the deliberate test bugs of the Icarus testbenches to copies | Debian package patch |

## Drawing a cell

The Makefile draws each cell with one call of the tool.

```
weftpad cell --kit $PDK_ROOT/ihp-sg13g2 --template build/tech/row_template.txt \
    --stick cells/CELL/CELL.stick --gds build/gds/CELL.gds --lef build/lef/CELL.lef \
    --manifest build/gds/CELL.manifest
```

| option | meaning |
|---|---|
| --kit | the kit's root folder, from which rules, layers and LEF figures are read |
| --template | the row template generated from the kit's standard cells |
| --stick | the cell's stick description |
| --gds | the layout to write |
| --lef | the abstract to write |
| --manifest | a record of what was written, which the read-back compares with the GDS |

The row template holds the heights of the wells, implants, taps and rails of the kit's row cells, in um, one figure a line. `scripts/row_template.py` takes each as the most common value over the kit's cells, fillers and decaps aside, and fails if a figure is found in fewer than half of them. The file is generated and is not edited by hand.

## Drawing a pad-ring cell

Cells of the pad ring are drawn from the kit's own ring conventions rather than from a stick file. Every pad, filler and corner of sg13g2_io carries the same horizontal bands across its whole width: supply rails on Metal3 to TopMetal2, and well, diffusion and Metal1 strips below them. `scripts/pad_template.py` measures these bands in the kit's wider fillers and writes them to `build/tech/pad_template.txt`, one band a line, with the supply that the kit's sg13g2_IOPadIOVss ties each band to. The script takes the band set that more fillers share than any other, and it stops if a band's supply differs between the kit's LEF and its layout. The file is generated and is not edited by hand.

```
band NWell.drawing 166.230 167.770 0.620 0.620 vdd
```

| field | meaning |
|---|---|
| layer | the kit's layer name |
| bottom, top | the band's extent in y, in um |
| left, right | how far the band reaches past the cell's left and right sides, negative where it stops short of them |
| net | the supply of the band in the kit's pad, or `-` where the band reaches no labelled supply |

The template also gives the pad site and the least distance of a contact from a cell's side in the kit's fillers. A cell is then described by a few lines, such as these for the rail-break.

```
cell wp_railbreak
sites 4
class SPACER
cut vdd Metal3 Metal4 Metal5 TopMetal1 NWell Activ Metal1
```

| statement | meaning |
|---|---|
| cell NAME | the cell's name, once |
| sites N | the width in pad sites, once |
| class CLASS | the LEF class after PAD, such as SPACER; needed only for a LEF |
| cut NET LAYER... | the bands of that supply on those layers are left out |
| rename NET NAME | the bands of that supply carry another name in this cell |

`weftpad pad` draws every band that is not cut, from the cell's left side to its right side and as far past them as the template says. It puts a contact array wherever a Metal1 band lies on a diffusion band, at the kit's contact size, with the wider spacing that the kit asks of large arrays, inside the diffusion and metal enclosures and no nearer a side than the kit's fillers put theirs. Each Metal1 band and each rail band with a supply gets a pin shape and a text label of that supply on the layer's pin and text purposes. The placement boundary covers the cell.

```
weftpad pad --kit $PDK_ROOT/ihp-sg13g2 --template build/tech/pad_template.txt \
    --description cells/wp_railbreak/wp_railbreak.pad --gds build/gds/wp_railbreak.gds \
    --lef build/lef/wp_railbreak.lef --manifest build/gds/wp_railbreak.manifest
```

The LEF gives the cell CLASS PAD with the description's class, the pad site and the symmetry of the kit's pads. Its pins are the supply rails on Metal3 and above, as in the kit's LEF, with USE GROUND for a supply whose name ends in `ss` and USE POWER for the others. All other metal is OBS. The command refuses a description with an unknown statement, a second cell, sites or class line, a width that is not a whole number of sites, a supply both cut and renamed, or a cut or rename that no band of the template matches, and names the file, line and column.

The supply pad `wp_padvdd_clamp` holds a clamp circuit under its rails, so it is drawn by a KLayout script of its own rather than from a description. The script draws the same bands from the same template near the pad's sides, with vdd named VDD_ADD, places its devices with the kit's device generators where it needs them, and writes the pad's LEF. doc/pads.md describes the pad.

```
$PYTHON_EXE cells/wp_padvdd_clamp/wp_padvdd_clamp.py --template build/tech/pad_template.txt \
    --gds build/gds/wp_padvdd_clamp.gds --lef build/lef/wp_padvdd_clamp.lef
```

## Placing a strip of pad-ring cells

`weftpad strip` places pad-ring cells side by side, from left to right, each with its placement boundary against the last one's. The ring test strip of doc/pads.md is placed this way.

```
weftpad strip --kit $PDK_ROOT/ihp-sg13g2 --place strips/ring_strip/ring_strip.place \
    --library $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds \
    --library build/gds/wp_railbreak.gds --library build/gds/wp_padvdd_clamp.gds --gds build/gds/ring_strip.gds
```

The placement file names the strip in a `strip NAME` line and each cell in a `place CELL` line. Each cell is taken from the one library that defines it and copied with every structure below it, record for record, so the kit's pads enter the strip unchanged. The labels that a placed cell carries on the text purpose of a metal layer are repeated in the strip's top structure, where sign-off looks for ports. The command refuses a cell that no library holds or that two hold, a cell without a placement boundary, and a placement file with a line it cannot read.

## Characterising the cells

The Makefile characterises the cells with four calls of the tool, each of the first three followed by a make of the fragment that it wrote.

```
weftpad char search --kit $PDK_ROOT/ihp-sg13g2 --work build/char --netlists build/extracted \
    --cells cells --lef build/lef CELL...
make -f build/char/search.mk -j $(nproc) search
weftpad char tables ...    then make -f build/char/tables.mk -j $(nproc) tables
weftpad char bends ...     then make -f build/char/bends.mk -j $(nproc) bends
weftpad char views ... --liberty build/lib --verilog build/verilog --report build/char/report.txt CELL...
```

| option | meaning |
|---|---|
| --kit | the kit's root folder, whose ngspice models are loaded |
| --work | the folder of the run folders, the fragments and the report |
| --netlists | the extracted netlists, one CELL.spice each |
| --cells | the folder of the cells' functions and schematics |
| --lef | the LEF abstracts, whose sizes give the cells' areas |
| --liberty, --verilog | where the views stage writes the views |
| --report | the report of run counts, times and least precharge times |

Every stage reads all the results of the stages before it, so a stage that is run again after a change of the search must be followed by the later ones. doc/characterisation.md describes the arcs, tables, constraints and figures.

## Counting devices

The letter that the library follows gives the device count of each gate without its keepers. `weftpad count` gives the same figure for a cell's schematic and for its extracted netlist, so that both can be set beside the letter's. The extracted netlist is written by `signoff extract signoff/weftpad.toml CELL`.

```
weftpad count --schematic cells/CELL/CELL.cdl --extracted build/extracted/CELL.spice
```

| option | meaning |
|---|---|
| --schematic | a netlist whose lines are labelled schematic |
| --extracted | a netlist whose lines are labelled extracted |

Either option may be repeated for further cells. The tool prints one line for each subcircuit of each netlist, in the order of the options, such as this line for the sum gate.

```
wp_dxor2_1 schematic: 16 devices, 15 after merging fingers, 2 keepers, 13 without keepers
```

| figure | meaning |
|---|---|
| devices | the transistors as written, one for each M or X line of a MOS model |
| after merging fingers | the transistors left when those in parallel count once |
| keepers | the keepers among the merged transistors |
| without keepers | the merged transistors less the keepers |

Transistors are in parallel when they have the same pair of source and drain nets, in either order, and the same gate, bulk and model. Their sizes and the parameters m and ng are not read. The schematic of the sum gate draws its foot as two fingers, which is why its merged figure is one less than the written one.

A keeper is recognised by its connections, not by its name. It is a pmos from a supply net to the input of a static inverter, gated by that inverter's output, where the static inverter is an nmos and a pmos with a common gate and a common drain whose sources lie on two different supply nets. The keeper's supply must be that of the inverter's pmos. The supply nets are the ports of direction B in the `*.PININFO` line, or VDD and VSS when there is none. Net and model names are compared without regard to case. Two static inverters that drive each other's inputs, as in a latch, also match this pattern, so each of their pmos devices would be counted as a keeper.

The count is a report and never a check. The tool exits with 0 whatever the figures are, with 1 when a netlist cannot be read, and with 2 when the options are wrong. A netlist cannot be read when the file is missing, when a transistor line has other than four nodes, when an M or X line names a model other than sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos and sg13_hv_pmos, when a subcircuit has no `.ENDS`, or when the file has no subcircuit. The message names the file and the line. Only flat netlists are read. An X line that instantiates a subcircuit of the same file is refused rather than expanded, so a hierarchical schematic has to be flattened first. Continuation lines that begin with `+` are joined to the line before them, and comment lines may sit between the two. A word that begins with `$` or `;` starts a comment to the end of the line. Lines of other elements and other dot statements, among them the wiring capacitors of an extraction and `.INCLUDE`, are skipped.

## Measuring pair lengths

The two wires of a dual-rail pair should reach each load at nearly the same time, so the specification bounds the difference of their routed lengths at 1.0 um for every load that both wires share. `weftpad pairs` reads a routed DEF and the LEF files of its technology and cells, and prints the routed length of each wire of every pair to every shared load, with the difference of the two. The command prints the table and the greatest difference but does not judge them. The bound is judged later by sign-off, on a bench.

```
weftpad pairs --def ROUTED.def \
    --lef $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef \
    --lef $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef \
    --lef build/lef/wp_gpn_1.lef --lef build/lef/wp_cla4_1.lef --lef build/lef/wp_dxor2_1.lef
```

| option | meaning |
|---|---|
| --def | the routed DEF, given once |
| --lef | a LEF file, repeated for the technology LEF and for every LEF whose macros the DEF places |

The LEF files are read in the order given. A macro or a LEF via that two files define is refused, and so is a via of the DEF that has the name of a LEF via. For the test case `tests/cases/pairs/bound_past.def`, a pair one DEF unit past the bound, the command prints these lines.

```
driver  pins   load  load_pins  true_um  complement_um  diff_um
d0      X/X_N  l0    A/A_N      18.000   16.999         1.001
max_diff_um = 1.001
```

| column | meaning |
|---|---|
| driver | the instance that drives the pair |
| pins | its two output pins, the true rail first |
| load | an instance with an input on each of the two wires |
| load_pins | the load's input on the true wire and its input on the complement wire |
| true_um | the routed length of the true wire from the driver's pin to the load's pin, in um |
| complement_um | the same length for the complement wire |
| diff_um | the absolute difference of the two lengths |

The last line gives the greatest difference of all rows. Lengths are printed with as many decimals as one DEF unit needs, three at 1000 units to the micron, so that a difference one unit past 1.0 um does not round to 1.0. Rows follow the instances in the order of the DEF's COMPONENTS, the pairs of one instance in the order of its LEF pins, and the loads in the order of the true net's connections.

### Pairs and shared loads

A pair is two output pins X and X_N of one instance whose macro gives both pins the direction OUTPUT in its LEF. This takes in the outputs of the row cells, such as S and S_N, P and P_N, and C1 to C4 with C1_N to C4_N, and the outputs Q and Q_N of the kit's flip-flops. A pair counts only when both of its pins are connected to nets. A load is shared when the instance has a pin of direction INPUT on each of the two nets. A load that only one wire reaches, such as the carry gate on the branch of P that P_N lacks, gives no row, but its pin must still be reached and joined as the next section describes. A load with more than one input on one of the wires gives a row for every combination of them. The design's own pins, those of its PINS section, are neither drivers nor loads.

### How length is measured

The length of a wire is measured along the centre lines of its routed segments. The wiring of each net of a pair, the ROUTED, FIXED, COVER and NOSHIELD statements with their NEW parts, becomes a graph of points on layers, built with Boost Graph. The two ends of every segment are points. A via is a point on each of its two routing layers, joined at no length, and its layers come from the DEF's VIAS section or from a VIA of the LEF. A point of a layer that lies on a segment of the same layer, such as the end of a branch that stops on the middle of a run, splits that segment there. The crossing of a horizontal and a vertical segment of one layer splits both. Each edge of the graph weighs the length of segment between its two points, so vias add no length. Extension values of points and RECT patches carry no path length and are ignored. A VIRTUAL point starts a new run without a segment before it. A diagonal segment is measured as a straight line, and crossings of diagonal segments are not joined.

A pin is reached at every point of the wiring that lies inside one of the pin's rectangles on the pin's layer, edges included, whether the point is the end of a segment or the place of a via. The rectangles are those of the pin's LEF ports, moved by the macro's ORIGIN, rounded to DEF units and placed in the component's orientation, which may be any of N, S, E, W, FN, FS, FE and FW. The length from the driver's pin to a load's pin is the shortest path through the graph, found by Dijkstra's search, from any point of the one pin to any point of the other. A route may also reach a pin at one point and leave it from another, as OpenROAD does through the long Metal1 and Metal2 pins of the row cells. Every two points of the wiring inside the shapes of one instance pin of the net are therefore joined at the Manhattan distance between them, so that a path may pass through the pin's metal.

SPECIALNETS and the DEF sections that say nothing about signal wiring are passed over. Nets that belong to no pair are read, so that a garbled statement in them is still found, but they are not measured.

### Failures

The tool exits with 0 when it prints the table, whatever the differences are, with 1 when it cannot measure, and with 2 when the options are wrong. Nothing is printed on standard output unless every pair has been measured. The message names the file and, where there is one, the line.

The files cannot be read when a file is missing, when a statement does not parse, when the VIAS, COMPONENTS, PINS or NETS section holds another number of items than it declares, when the DEF has no UNITS or no END DESIGN, when a component uses a macro that no LEF defines, when a net connects to a pin that the component's macro lacks, when a wire lies on a layer that is not a routing layer of the LEF, or when it uses an unknown via or a via that does not join the wire's layer to one other routing layer. A net with a SUBNET or a VPIN is refused rather than read.

A pair cannot be measured when both of its pins are on one net, or when one of its nets connects the driver to anything but has no wiring. Every instance pin of the pair's two nets must be reached by its net's wiring and joined by that wiring to the driver's pin, the pins of loads that only one wire reaches included, and its component must be placed. A pin whose LEF port holds a POLYGON, PATH, VIA or RECT ITERATE shape is refused, because these shapes are not read. A design in which no pair has a shared load is refused as well, because it has no greatest difference to print.

## Checking the ring

The adder's supply VDD_ADD is a segment of the pad ring's core supply, cut off from the rest of vdd by rail-breaks. `weftpad ring` is the project's own check that such a split supply stays split. It reads the GDS of a ring or a strip of ring cells, follows everything that conducts from the shapes labelled with the split supply, and reports each path that reaches a shape labelled with another supply, with the bridge where the path crosses between cells. The kit's DRC does not judge this. The command prints the paths and their count but does not judge them. Sign-off judges the count as the figure ring.paths, whose maximum is 0, on the ring test strip of doc/pads.md.

```
weftpad ring --kit $PDK_ROOT/ihp-sg13g2 --gds RING.gds \
    --net VDD_ADD --supply vdd --supply vss --supply iovdd --supply iovss
```

| option | meaning |
|---|---|
| --kit | the kit's root folder, whose layer table `sg13g2.lyp` gives the layers |
| --gds | the layout to check |
| --top | the structure to check, given at most once, which is by default the one structure that no other references |
| --net | the split supply, given once |
| --supply | a supply that the split supply must not reach, given once for each |

### Conductors

The top structure is flattened through all its references, each placed by mirroring about x, then rotating, then translating. Every flattened shape remembers its owner, which is the direct reference of the top that brings it in, or the top itself for the top's own shapes. Every layer and datatype of a shape or a text in the structures that the top reaches must be in the kit's layer table. Shapes on known layers that do not conduct are ignored.

The conductors are NWell, GatPoly, Activ, Cont, Metal1, Via1, Metal2, Via2, Metal3, Via3, Metal4, Via4, Metal5, TopVia1, TopMetal1, TopVia2 and TopMetal2, by the kit's layer names. The drawing and the pin purpose of a layer both count as that layer. Diffusion conducts only away from a gate, so each Activ shape is cut by the GatPoly shapes that it meets, with the booleans of Boost Polygon, and each piece keeps the owner of its Activ shape. A well tap is the n-type part of diffusion inside NWell, that is a piece less pSD and within NWell, and each tap is a shape of its own beside the piece that it comes from. The substrate does not conduct, so the split supply reaches it only through the well's junction, which the check does not cross. MIM, Vmim and the resistor and marker layers do not conduct either. A poly resistor still conducts, because its GatPoly does.

| shape | touches |
|---|---|
| every conductor, diffusion and well tap | shapes of its own layer |
| Metal1 to TopMetal2 | its neighbours in the chain Metal1, Via1, Metal2, Via2, Metal3, Via3, Metal4, Via4, Metal5, TopVia1, TopMetal1, TopVia2, TopMetal2 |
| Cont | Metal1, GatPoly and diffusion |
| well tap | NWell and diffusion |

Two shapes touch when they overlap or share an edge or a corner. The touching pairs of each line of the table come from one `boost::polygon::connectivity_extraction`, which is given the shapes of the one or two layers of that rule and reports edge and corner contacts as connected. When every shape of a rule is Manhattan, the rule uses the Manhattan form of the extraction, which gives the same pairs in about a quarter of the time. The shapes and their touching pairs form an undirected `boost::adjacency_list` with one vertex for each shape.

### Labels

A text on the text, label or pin purpose of a conducting layer, such as Metal3.text, Metal3.label or Metal3.pin, names every shape of that layer that contains its point or touches it. A text on Activ names the diffusion pieces and well taps there. Texts on other layers are ignored, such as the kit's `sub!` on TEXT.drawing. Strings are compared exactly, case included. The check fails when a text whose string is the split supply or one of the supplies touches no shape of its layer, and when the split supply or a supply is carried by no shape at all.

### Paths and bridges

A path is one independent connection from the split supply to another supply, and its bridge is where it crosses between cells. The check finds paths one at a time.

1. A breadth-first search of Boost Graph starts from every shape that carries the split supply at once. It passes through the shapes and touching pairs that are not removed yet, and stops at the first shape that carries a supply. Shapes are numbered in the order in which the flattening meets them, with the diffusion pieces and well taps last, and every shape's neighbours are visited in that order, so the result does not change from run to run. When no supply is reached, the check ends.
2. The path is the chain of shapes from a shape of the split supply to that supply shape. Its bridge is every shape of the path whose owner is neither the owner of the first shape nor that of the last. When there is none, the path goes straight from the first owner's cell into the last's, and the bridge is the touching pair where the owner first changes. When the first and last shapes have the same owner, as in a flat layout or a short inside one cell, the bridge is the whole path less its two labelled ends. If nothing is left, it is the touching pair into the last shape, and if the path is a single shape that carries both labels, it is that shape.
3. The bridge is removed and the search starts again. Bridge shapes are removed. For a touching pair, every touching pair between the same two owners on the same two layers is removed with it, because a pin shape that lies over its drawing touches the same neighbours and would otherwise count the same junction again.

The check stops with a failure when it finds a path after 10000 have been reported.

### Output

For the test case `tests/cases/ring/well_whole.txt`, whose right rail-break leaves the well strip whole, the command prints these lines.

```
path 1 from VDD_ADD to vdd
  bridge NWell 44.000 2.000 48.000 8.000 in break_well at 44.000 0.000
paths = 1
```

| line | meaning |
|---|---|
| path N from NET to SUPPLY | a path in the order found, with the supplies that its last shape carries, joined by `and` when there are several |
| bridge LAYER X0 Y0 X1 Y1 in CELL at X Y | one shape of the bridge, with its layer, its bounding box in um and its owner |
| bridge ... touching ... | a bridge that is a touching pair, with both shapes |
| paths = N | the count of paths, always the last line |

The layer of a diffusion piece or a well tap is printed as Activ. The owner is the referenced structure and its placement in um, followed by `mirrored` and `rotated A` where the placement has them, or `in the top` for a shape of the top. Coordinates have three decimals.

### Reading the GDS

The GDS is read by the project's own reader, which the strip placer uses too. The database unit must be 1 nm. A BOX is read as its four corners and a PATH as its outline. A PATH must run horizontally and vertically with a PATHTYPE of 0, 2 or 4, and its outline follows KLayout, with square bends and an odd width widened by one unit. An AREF becomes one reference for each place. A reference must have a magnification of 1 and no absolute angle, and its angle must be a multiple of 90 degrees. The presentation, transformation and width of a text are read and dropped, and so are element flags, plex numbers and properties. NODE elements are skipped, and only zero bytes may follow ENDLIB.

### Failures

The command exits with 0 when it prints its report, whatever the count is, with 1 when it cannot check, and with 2 when the options are wrong. Nothing is printed on standard output unless the whole check has run. The message on standard error begins with `weftpad ring: ` and names the file.

The check cannot run when the GDS cannot be read, when a shape or text of the checked structures lies on a layer that the kit's layer table lacks, when there is no top or more than one and `--top` is not given, when `--top` names no structure, when a structure references itself, when a placed shape falls outside the 32-bit range, when a label names nothing as the section on labels says, and when it finds more paths than the limit that the section on paths gives. A message of the reader follows `weftpad ring: ` with `gds: `, the file and the byte offset of the record. It refuses a file that is missing, that does not begin with HEADER, or that ends without ENDLIB or inside a structure. It refuses a truncated record, a record length that is odd or under 4, an unknown record type, a record where it does not belong, and a record of the wrong data type or size. It also refuses a database unit other than 1 nm, the references and paths that it does not read, a reference to a structure that the file does not define, and a structure defined twice. The message for an unknown layer names the structure and the layer as `layer N/M`.

The options are wrong when `--kit`, `--gds`, `--net` or every `--supply` is missing, when an option other than `--supply` is given twice, when a supply is given twice or equals the split supply, and when an option is unknown.

## Sign-off

Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason. `make check` accepts OPEN so that the work in progress can be tested, but OPEN is not a sign-off. Any other verdict, PARTIAL included, fails `make check`.

Rows of `signoff/pending` whose key begins with `plan:` are the project's own. They list the cells, configurations, benches, checks and planted faults of the plan that are not built yet and that `signoff` does not know about. The plan has three configurations, `signoff/weftpad.toml` for the row cells, `signoff/weftpad_io.toml` for the pad cells and `signoff/weftpad_die.toml` for the die. The first two are written, and `make check` runs both. The files `signoff/*.limits.toml` are equal copies of the locked specification and are never edited here.

## Datasheets

Each row cell has a one-page datasheet, a PDF that is built and never committed.

```
make datasheets
```

The target draws each cell's layout from `build/gds/CELL.gds` into `build/datasheet/CELL.png` with `scripts/layout_picture.py`, which runs under KLayout's Python and colours the layers by the kit's `sg13g2.lyp`. A layer file that does not load leaves KLayout's default colours and a note on standard error. `scripts/datasheet.py` then writes `build/datasheet/CELL.pdf`. It runs under `/usr/bin/python3`, because it needs Debian's reportlab, and it reads the Liberty files `views/lib/weftpad_typ_1p20V_25C.lib` and `views/lib/weftpad_slow_1p08V_125C.lib`, the sign-off report `build/signoff/weftpad/report.json` and the configuration `signoff/weftpad.toml`. `make check` builds them last, after sign-off has written its report.

| part | content |
|---|---|
| heading | the cell's area from the Liberty, and the voltage and temperature of each corner |
| layout | the picture of the GDS |
| pins | direction and input capacitance of each pin at both corners, and the function of each output |
| leakage | each leakage state of the Liberty and `cell_leakage_power`, at both corners |
| timing and switching energy | for each output and corner, the delays of the CLK arc, the slowest data arc with its pin and edge, and the rise and fall energy of the CLK arc added together |
| sign-off | the verdict line of the run that wrote the report, and the figures that concern the cell |

Delays and energies are read at an input slew of 0.07 ns and an output load of 0.008 pF, which the characteriser writes as index points of every table. A table without that point gives a figure interpolated between its neighbours, marked with an asterisk. The sign-off figures are those whose names hold the cell's name or the name of one of its benches, and the specification rows judged on those benches, with the text of the row's item. A bench is the cell's when its deck instantiates the cell. The report holds one worst figure for each row, and the value at each corner is in `build/signoff/weftpad/spec/values.csv` only.

When there is no report, the page says so and the datasheet is still written. The script stops with a message and status 1 when a Liberty file cannot be read or parsed, when it lacks the cell, when the two corners give the cell different pins, when the report is not a sign-off report, and when the page cannot be fitted on one sheet at the smallest type size.

## Documents

| document | contents |
|---|---|
| doc/cells.md | the cell reference: function, pins, devices and layout of each row cell |
| doc/stick_format.md | the stick format that describes a cell's topology |
| doc/benches.md | the project's own SPICE benches and the scripts that judge their runs |
| doc/char_checks.md | the second simulations that check the characteriser's precharge times, constraints and timing tables |
| doc/adder.md | the four-bit slice and the eight-bit adder, and their Icarus testbenches |
| doc/demo.md | the routed demo block weftpad_demo and its flow |
| doc/pads.md | the pad-ring cells and the ring test strip |
| doc/comparison.md | the slice beside the kit's static adder, with the figures of a named run |
| doc/design_review.rst | the project's review table, with the coverage of each finding |

## Repository

| folder | contents |
|---|---|
| src/ | C++17 sources of the `weftpad` tool |
| rtl/ | structural Verilog of the slice, the eight-bit adder, the kit's static adder of the comparison and the demo block |
| flow/demo/ | the OpenROAD-flow-scripts configuration of the demo block |
| cells/CELL/ | stick file, pad description or layout generator, schematic and logic function of each cell |
| strips/ | placement and schematic of the ring test strip |
| benches/ | SPICE benches and the scripts that count their runs |
| views/ | committed views of the library |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| tests/unit/ | unit tests |
| tests/readback/ | read-back of written GDS with KLayout |
| tests/ring/ | the ring check's second method in KLayout, and the comparison of the two |
| tests/rtl/ | Icarus testbenches of the slice, the eight-bit adder and the static adder, and their runner |
| tests/demo/ | the runner of the OpenSTA report's test cases |
| tests/char/ | second simulations of characterised figures |
| tests/comparison/ | the hand calculation of the comparison's clock energy |
| tests/cases/ | test inputs written for this project |
| tests/fixtures/ | test inputs taken from elsewhere |
| tests/faults/ | patches of the planted faults |
| scripts/ | row and pad template generators, datasheet scripts and build helpers |
| doc/ | the project's documents, among them the design review table |
| .ci/ | the CI script |
| build/ | everything built, not committed |
