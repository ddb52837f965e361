# Stick format

A stick file, `cells/CELL/CELL.stick`, describes the topology of one row cell: its pins, its devices, the order of columns along the two diffusion strips, and the layer of each wire. It holds no coordinates. `weftpad cell` reads it, places every column with the kit's rules, and writes the cell's GDS and LEF.

## Statements

Each statement is one line. A `#` starts a comment. Sizes are in um, on the kit's 5 nm grid.

| statement | meaning |
|---|---|
| `cell NAME` | the cell's name, once, first |
| `pin NAME KIND` | a pin, in the order of the schematic's ports. KIND is `input`, `output`, `clock`, `power` or `ground` |
| `pair TRUE COMPLEMENT` | two pins of a dual-rail pair, placed on adjacent Metal2 tracks with the true rail first |
| `device NAME nmos\|pmos d=NET g=NET s=NET w=UM l=UM` | a transistor with its terminals and size |
| `column n=ELEMENT p=ELEMENT` | the next column from the left, with what the nmos and pmos strips hold there. Either may be left out |
| `column pin=NET` | the column where a signal pin's Metal1 lies. A pin on a Metal2 wire also takes in all of its net's Metal2, in the LEF and on Metal2.pin in the GDS, so that a router reaches it on Metal2 |
| `column jog=NET` | the column where the Metal2 jog of a net joins its two lanes |
| `wire m1\|m2 NET` | the layer of the horizontal wire that joins the net's terminals |

An element is `contact:NET` (diffusion with contacts), `diffusion:NET` (shared diffusion between two gates, without contacts), `gate:DEVICE`, or `gap` (the end of a diffusion piece). A piece of diffusion starts and ends with a contact, and its gates alternate with diffusion. Each gate lies between its own source and drain. When the two strips hold gates of the same net in one column, one poly line serves both, as in an inverter.

The gates of one piece may differ in width, as in a tapered stack. Each gate is drawn at its own width, and the diffusion between two gates takes the wider of them, so the diffusion steps beside the narrower gate. A contact column keeps Gat_d between the step and the narrower gate's poly, which sets the contact a little further from that gate than Cnt_f alone would. Shared diffusion without a contact steps at its own column, Gat_d from the narrower gate and Act_c from the wider one. A device that the schematic gives as one wide transistor may be drawn as several fingers of the same net, which LVS merges.

## Supplies and wires

Contacts on VSS in the nmos strip and on VDD in the pmos strip reach the rails directly. Every other net that has a terminal in the channel needs a `wire` statement. The compactor stacks the wires in lanes: Metal1 and Metal2 lanes in the channel between the strips, and Metal2 lanes over a strip for nets whose terminals are all contacts of that strip. A contact reaches its lane by a Metal1 strap, a gate by its poly line and a poly contact, and a Metal2 lane by a via.

A Metal1 strap must not cross another Metal1 lane on its way, so a net whose wire runs through a column with a contact below it lies above that contact's lane. A net with contacts in both strips therefore often needs a jog. With `column jog=NET` the net gets two Metal1 lanes, one for its nmos side and one for its pmos side, joined by a Metal2 jog in that column. Gates that both strips share belong to the pmos side. A column with contacts of one net in both strips joins them with one strap from strip to strip, which no Metal1 lane of another net can cross. Such columns divide the channel, and a wire that has to pass one is drawn on Metal2.

The lanes lie on one grid of slots across the row, spaced so that both a Metal1 and a Metal2 lane fit in each. A lane takes a slot only where, in every column it crosses, its Metal1 clears the contacts of other nets on both strips, and where its poly contacts clear the diffusion in their own column and beside it. Lanes over narrow devices can therefore run lower than those over wide ones. Two lanes of different metals may share a slot where the Metal2 one has no via, and where it neither passes over a pin of the Metal1 one nor ends in the column beside that pin, because a router reaches a Metal1 pin by a via whose Metal2 pad lies in the pin's slot. The compactor fills the slots from the bottom, offering each slot either to the leftmost wires or to the longest ones first, with and without sharing, draws every way that succeeds and keeps the narrowest. The pads of a Metal2 wire's terminals in its slot are joined on Metal1 where nothing else lies between them.

With `--report`, `weftpad cell` prints each lane and the chain of spacing constraints, column by column, that sets the cell's width.

## Errors

Every error names the file, line and column of the statement at fault. The compactor also reports, with the statements that cause them, wires that can't be stacked, a channel with too few lanes, spacing constraints that contradict each other, and two nets that touch.
