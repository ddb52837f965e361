# Pad-ring cells

The die's pad ring is built from the kit's sg13g2_io cells and the project's own. The adder's supply VDD_ADD enters through its own segment of the ring, which two rail-breaks bound, so that the adder's current can be measured apart from the core's. This manual describes the supply pad `wp_padvdd_clamp`, the rail-break `wp_railbreak` and the ring test strip on which the ring check and the kit's DRC and LVS run before the die exists.

## The ring of the kit

Every pad, filler and corner of sg13g2_io is 180 um high on sg13g2_ioSite (1 um by 180 um) and carries the same horizontal bands across its whole width, so that cells placed side by side join their supplies. The kit's LEF gives the supply rails on Metal3 to TopMetal2. Below them, and not in the LEF, lie three NWell strips with their well taps, four substrate tap strips under pSD, and a Metal1 strip on each tap strip. The wells reach 0.62 um past each cell's sides. The well strip at 166.23 to 167.77 um is tied to vdd by its taps, so vdd joins from pad to pad through the well and the Metal1 strip as well as through its rails.

`scripts/pad_template.py` measures the bands in the kit's wider fillers and records them, with the supply of each, in `build/tech/pad_template.txt`, from which `weftpad pad` draws the project's pad-ring cells. The README describes both under Drawing a pad-ring cell.

## wp_railbreak

The rail-break is a pad-ring spacer four sites wide, 4 um by 180 um. It carries iovdd, iovss and vss through on every layer on which the kit's pads carry them, together with the well, diffusion and Metal1 strips that are not tied to vdd, and it breaks vdd everywhere.

| supply | layers | in the rail-break |
|---|---|---|
| iovss | Metal3 to TopMetal2, and the substrate tap strips at 65 to 140.17 um | carried |
| iovdd | Metal3 to TopMetal2, and the well strip at 147.73 to 149.27 um with its tap strip | carried |
| vss | Metal3 to TopMetal1, and the substrate tap strip at 156.85 to 157.15 um | carried |
| vdd | Metal3 to TopMetal1, and the well strip at 166.23 to 167.77 um with its tap and Metal1 strips | broken |
| none | the well strip at 5.38 to 61.62 um with its two tap strips | carried |

The break in the well sets the width. The wells of the cells on either side reach 0.62 um into the rail-break, so four sites leave 4 - 2 x 0.62 = 2.76 um between the two vdd well ends, more than the 1.8 um that NW.b1 asks between wells of different nets. Three sites would leave 1.76 um, and a rail-break of one or two sites would join the wells or break NW.b1.

| pin | use | layers |
|---|---|---|
| iovdd | POWER | Metal3, Metal4, Metal5, TopMetal1, TopMetal2 |
| iovss | GROUND | Metal3, Metal4, Metal5, TopMetal1, TopMetal2 |
| vss | GROUND | Metal3, Metal4, Metal5, TopMetal1 |

The LEF gives the cell CLASS PAD SPACER on sg13g2_ioSite with the symmetry of the kit's pads, and all other metal as OBS. Each rail is labelled with its supply on its layer's text purpose, and so is each Metal1 strip that the template ties to a supply, although the cell does not join those strips to its rails. Like the kit's fillers, the rail-break has no devices but its substrate taps. Its schematic, `cells/wp_railbreak/wp_railbreak.cdl`, holds one tap under the iovss strips and one under the vss strip.

The description `cells/wp_railbreak/wp_railbreak.pad` cuts vdd on Metal3, Metal4, Metal5, TopMetal1, NWell, Activ and Metal1, which are all the layers on which the template has a vdd band.

## wp_padvdd_clamp

The supply pad brings the adder's supply VDD_ADD into the ring. It is 80 um by 180 um on sg13g2_ioSite, as the kit's sg13g2_IOPadVdd, and carries every band of the kit's ring at its sides, with the vdd rails, the vdd well strip and its tap and Metal1 strips on VDD_ADD. Between its rails it holds a rail clamp that an RC trigger turns on when VDD_ADD rises faster than the trigger's time constant, as in a discharge into an unpowered pad, and holds off at a steady supply. VDD_ADD is brought up by a ramp from 0 to 1.2 V of 100 us or longer, as the power-up rows assume. A supply that switches on within nanoseconds with its current limited to a few milliamperes, and with no decoupling ahead of the bond wire, fails to bring the pad up, because the clamp fires again each time it lets go. The bond pad is placed by the die flow, as with the kit's pads.

| pin | use | layers |
|---|---|---|
| VDD_ADD | POWER | Metal3, Metal4, Metal5, TopMetal1 |
| iovdd | POWER | Metal3, Metal4, Metal5, TopMetal1, TopMetal2 |
| iovss | GROUND | Metal3, Metal4, Metal5, TopMetal1, TopMetal2 |
| vss | GROUND | Metal3, Metal4, Metal5, TopMetal1 |

### Circuit

The resistor XR1 runs from VDD_ADD to the trigger node rc, and the MIM capacitor XC1 from rc to vss. At a steady supply rc follows VDD_ADD, the first of three inverters pulls its output low, and the clamp's gate g sits at vss. When VDD_ADD rises quickly, rc lags, and the chain drives g to VDD_ADD until rc has risen past the first inverter's threshold, about 0.7 of the time constant later. The trigger uses a MIM, because a thin-oxide capacitor leaks about 31 nA per pF and a MOS gate's capacitance in the kit's models hardly grows with length beyond about 1 um. Every device runs from VDD_ADD and vss.

| device | kind | size |
|---|---|---|
| XR1 | rhigh | 0.5 um by 200 um, as 25 segments of 8 um in series |
| XC1 | cap_cmim | 16 um by 70 um |
| MN1, MP1 | sg13_lv_nmos, sg13_lv_pmos | 2 um and 6 um |
| MN2, MP2 | sg13_lv_nmos, sg13_lv_pmos | 10 um and 20 um |
| MN3, MP3 | sg13_lv_nmos, sg13_lv_pmos | 40 um in 8 fingers and 160 um in 32 fingers |
| MCL | sg13_lv_nmos | 1200 um in 240 fingers of 5 um |

All transistors have the least length, 0.13 um, because longer gates leak more in this kit. The clamp was first sized at 1100 um, where the discharge bench's peak on the schematic at the slow corner was 2.486 V against 2.5 V. At 1200 um the same bench gives 2.339 V, which leaves about 0.2 ohm for the wiring of the clamp's path. The resistor was lengthened from 180 um to 200 um so that the time constant keeps a margin above 0.5 us at the fast hot corner, where the kit's resistance is lowest.

### Layout

`cells/wp_padvdd_clamp/wp_padvdd_clamp.py` draws the pad with KLayout. It reads the ring bands from the pad template, the device sizes from the schematic and the rule values from the kit's rule table, and stops if the schematic asks for a device that its floor plan does not hold. It uses the kit's device generators for the resistor and the MIM and draws the transistors and taps itself.

| part | place |
|---|---|
| clamp MCL | two rows of 120 fingers at y 141 to 146 and 150.7 to 155.7 um, on either side of the iovdd well strip, which stays whole |
| inverters and resistor | a window at x 2.5 to 77.5 um and y 117.5 to 138.5 um cut into the upper iovss tap strip, whose rest stays as a frame |
| MIM | on the Metal5 vss band at y 161 to 177 um, under a TopMetal1 island that is its top plate |

Each source and drain of the clamp has a Metal2 stripe. The sources rise to the vss rail on Metal3 right above the rows, and the drains to the VDD_ADD rail on Metal3 at 160 to 178 um. On each supply the Metal4 band lies over the other supply's Metal3 band, so Metal4 tabs across the gap between the bands join each supply's layers. The MIM's island takes the place of TopMetal1 vss over the capacitor, and vss stays continuous on Metal3 to Metal5. The island reaches the resistor and the first inverter through the gap between the bands at the pad's left side. Metal2 straps tie the iovss tap strips and the iovdd well strip to their rails, so no supply of the pad needs to be joined by the level above.

The clamp's drain stripes are the narrowest part of the discharge path, and no check of this project judges current density.

### Figures

Sign-off judges the pad at the four pad corners of the specification on its extracted netlist, which holds wiring capacitance but not wiring resistance. doc/benches.md describes the benches. These figures come from the run of `signoff run signoff/weftpad_io.toml` at commit 99c9eeb on this machine.

| figure | limit | typical | slow | fast, -40 C | fast, 125 C |
|---|---|---|---|---|---|
| leakage at 1.2 V (nA) | 100 at typical, 25000 | 56.6 | 477.9 | 17.9 | 13747 |
| peak VDD_ADD in the discharge (V) | 2.5 | 1.842 | 2.338 | 1.586 | 1.821 |
| peak current of the 100 us power-up ramp (mA) | 1 | 0.00024 | 0.00125 | 0.00013 | 0.0166 |
| current 20 us after the ramp over leakage | 2 | 1.000 | 1.000 | 1.000 | 1.000 |
| trigger time constant (us) | 0.5 to 10 in the plan | 1.145 | 1.239 | 0.902 | 0.616 |
| clamp on-time (us) | none | 0.856 | 0.916 | 0.679 | 0.476 |

The hand calculation from the drawn resistor and capacitor gives time constants 3.7 to 5.0 % shorter and on-times 10.7 to 17.0 % shorter than these, because the first inverter switches a little above half of VDD_ADD and the extracted resistor adds the heads of its 25 segments. Under the planted fault clamp_resistor_open the power-up peak reads 393 to 697 mA.

## The ring test strip

The strip places a kit pad, a rail-break, the supply pad, a second rail-break and a second kit pad side by side, 248 um long.

| place | cell | x (um) | supply of the vdd bands |
|---|---|---|---|
| 1 | sg13g2_IOPadIOVss | 0 | vdd |
| 2 | wp_railbreak | 80 | none |
| 3 | wp_padvdd_clamp | 84 | VDD_ADD |
| 4 | wp_railbreak | 164 | none |
| 5 | sg13g2_IOPadIOVss | 168 | vdd |

`weftpad strip` places the five cells from `strips/ring_strip/ring_strip.place`, copying the kit's pad unchanged from the kit's GDS. The strip's schematic, `strips/ring_strip/ring_strip.cdl`, instantiates the five cells. The Makefile writes `build/cdl/ring_strip.cdl` from it and the kit's subcircuit of each kit pad that the strip places, because sign-off's LVS stops with an error naming sg13g2_IOPadIOVss when the strip's own schematic lacks it. The two kit pads' vdd pieces are joined only by the rest of the ring, so the configuration lists vdd as joined.

## Verification

`signoff/weftpad_io.toml` holds the supply pad, the rail-break and the strip. It includes the specification's limits for the pad cells.

| item | how it is shown |
|---|---|
| the supply pad, the rail-break and the strip are clean in the kit's DRC | sign-off's drc, on all three; on the strip this includes NW.b1 between the kit pads' vdd wells and the rail-break's neighbours |
| the strip's supplies are what its schematic says | sign-off's lvs, with the kit pads' devices, the supply pad and the rail-breaks |
| the supply pad's clamp meets the specification's leakage, discharge and power-up rows at every pad corner | sign-off's spec, from the clamp benches of doc/benches.md |
| the trigger's time constant and on-time agree with the drawn resistor and capacitor | `make check` compares sign-off's figures with the hand calculation of doc/benches.md |
| the clamp rows find an open trigger resistor | the planted fault clamp_resistor_open, which leaves the resistor unconnected at its rc end in both views and must fail the row clamp_powerup_peak_fixed |
| VDD_ADD touches no other supply | the row ring_paths, from the bench ring, which runs `weftpad ring` on the strip |
| the ring check finds a rail-break that joins vdd | the planted fault railbreak_short_ring, which keeps the vdd rail on Metal3 in the rail-break and requires the ring check to report two paths, one at each rail-break |
| the ring check agrees with KLayout's net extraction | `make check` runs tests/ring/compare_ring.py on the strip and on a strip whose rail-breaks keep the well strip whole |
| no two supplies of the rail-break touch | `make check` runs the ring check on the rail-break alone, from each of its supplies to the others |

Sign-off's LVS refuses a cell whose schematic holds no devices once its substrate taps are taken as wires, and the rail-break's schematic, like those of the kit's fillers, holds nothing else. That item stays in `signoff/pending` as a row of the command, and the strip's LVS, in which the rail-break stands between a kit pad and the supply pad, and the ring check on the rail-break alone stand in for it.

The bench ring runs `benches/ring_bench.py`. It reads the strip's netlist that sign-off extracted, as sign-off asks of every command bench, and fails unless VDD_ADD and each other supply are ports of their own there. It then runs the ring check on the strip's GDS and prints its report, whose last line gives the figure paths. Sign-off extracts the strip only when its ports match the schematic, and refuses a layout in which vdd and VDD_ADD are shorted. Under a fault that shorts them, the row ring_paths therefore gives no value instead of a failing one, so the fault entry railbreak_short, which names that row, stays in `signoff/pending` as a row of the command, and railbreak_short_ring runs the ring check on the faulted strip as the project's own test.
