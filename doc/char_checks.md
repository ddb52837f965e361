# Checks of the characterisation

Sign-off does not simulate two of the characteriser's figures again. These are the least precharge time of each cell in `build/char/precharge.txt` and the setup and hold constraints of the operand pins of wp_gpn_1 in the Liberty files. `make check` compares each of them once with a second simulation by the scripts in `tests/char/`. The scripts measure the same property in a different way, and they share no code with the characteriser. The comparison is tight enough to catch a figure that is off by a factor of 2 or that belongs to the other edge. The scripts need only Python's standard library, ngspice and the kit.

## Simulation

Every run is one ngspice deck in a folder of its own under the work folder. The kit's `.spiceinit` is copied beside the deck, and ngspice runs in batch mode with `PDK=ihp-sg13g2` and one thread. The deck loads `cornerMOSlv.lib` at the section of the corner and includes the extracted netlist `build/extracted/CELL.spice`. The cell is instantiated as `xdut` with its ports in the order of the subcircuit, which must be that of the schematic's `*.PININFO` line. Each output carries 8 fF. The clock and every input that switches move as straight ramps with a 20 to 80 % slew of 0.07 ns, so each ramp lasts 0.07/0.6 ns from rail to rail. The transient uses gear integration with a relative tolerance of 1e-4 and steps of at most 2 ps.

| corner | models | VDD | temperature |
|---|---|---|---|
| typ_1p20V_25C | mos_tt | 1.2 V | 25 C |
| slow_1p08V_125C | mos_ss | 1.08 V | 125 C |

The precharged node under an output is the gate net of the nmos from that output to VSS in the extracted netlist. Decks probe it inside the instance as `v(xdut.NODE)`. A run fails when ngspice exits with an error, when a line of its log begins with `Error` or reports a failed measurement, or when `result.txt` lacks a measurement.

## Least precharge time

Each line of `precharge.txt` gives a cell, a corner, the figure in ps, the state as a `when` condition and the output. The characteriser's figure is the time from CLK's falling 50 % crossing until the node under the output rises back through 90 % of VDD while CLK stays low.

`precharge_check.py` holds the inputs at the state of the line, keeps CLK high for 2 ns of evaluate, and then lets CLK fall and stay low for 2 ns. ngspice only writes the clock and the node as waveforms with `wrdata`. The script itself finds CLK's falling 50 % crossing and the node's first rise through 90 % of VDD after it, each by straight interpolation between the written points, and takes their distance as the second figure. The characteriser times the same interval with ngspice's `meas` inside its long search transient, at a tolerance ten times looser and steps ten times longer. A line agrees when the two figures differ by no more than 10 % of the characteriser's.

```
tests/char/precharge_check.py --precharge build/char/precharge.txt --netlists build/extracted \
    --cells cells --work build/second/precharge --jobs 2 wp_gpn_1 wp_cla4_1 wp_dxor2_1
```

The runs are `WORK/CORNER/CELL`. The file must have a line for every cell named, at both corners.

## Setup and hold

`constraint_check.py` reads the `setup_rising` and `hold_falling` groups of the cell's operand pins, with related pin CLK, from one Liberty file per corner. It takes the entry at 0.07 ns on both axes. Each pin X with its complement X_N forms a pair that switches together, complementary. The rise_constraint of X is the case of X rising, and the tables of X_N are those of X with rise and fall exchanged. The other pair sits at either of its values, which gives two side states.

| kind | stimulus | a run fails when |
|---|---|---|
| setup | CLK low, then rising. The pair's 50 % crossing is s before CLK's rising 50 % crossing. | a node under an output that stays low in the new state falls more than 10 % of VDD below the least level that it reaches when the pair moved 0.5 ns before the edge, or an output that is high in the new state is below 90 % of VDD at the end of the run |
| hold | CLK high long before, evaluating the old state, then falling. The pair's 50 % crossing is h after CLK's falling 50 % crossing. | an output that is low in the old state rises above 10 % of VDD |

Both kinds are judged from the start of CLK's ramp to 2 ns after its 50 % crossing. A Liberty figure agrees when both side states pass with the pair moved 10 ps earlier than the figure for setup, or 10 ps later for hold, and at least one side state fails with the pair moved 10 ps the other way. This holds only when the figure is the larger of the two side states' limits. A pin's figure and its complement's exchanged figure describe the same stimulus, so their runs are shared.

```
tests/char/constraint_check.py --liberty views/lib/weftpad_typ_1p20V_25C.lib \
    --liberty views/lib/weftpad_slow_1p08V_125C.lib --netlists build/extracted --cells cells \
    --work build/second/constraint --jobs 2 wp_gpn_1
```

## Results

Each script prints one table and exits with 0 only when every row agrees.

| column | precharge_check.py | constraint_check.py |
|---|---|---|
| cell, corner | the line's cell and corner | the cell and the corner of the Liberty file |
| output or pin, kind, edge | the output whose node is restored | the constrained pin, setup or hold, rise or fall |
| figure ps | the characteriser's figure | the Liberty entry |
| second | the width found by the search, in ps | side states that pass 10 ps on the safe side, and side states that fail 10 ps on the other |
| difference | the second figure less the first, in % of the first | |
| verdict | agree, DISAGREE or run failed | agree, DISAGREE or run failed |

Both scripts exit with 1 and give the reason on standard error when a file is missing, when a line or table cannot be read, when a cell, pin, corner or table is missing, or when a run fails.
