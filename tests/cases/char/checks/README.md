# Cases of the characterisation checks

`precharge.txt` is a least-precharge file in the form that `weftpad char views` writes, with made-up figures. The other `precharge_*.txt` files each hold one fault that the reader must refuse: a figure with a letter O in place of a zero, a line without its output, a condition that negates a pin twice, and a missing line for wp_dxor2_1 at the slow corner.

`weftpad_typ_1p20V_25C.lib` is a Liberty file cut down to the constraint tables of wp_gpn_1, with made-up values. At 0.07 ns on both axes, A has setup -0.117 and -0.0891 ns and hold -0.1307 and -0.0955 ns for rise and fall, B has setup -0.0865 and -0.084 ns and hold -0.1424 and -0.1512 ns, and A_N and B_N have the same values with rise and fall exchanged. `no_hold.lib` lacks the hold group of B_N, `no_point.lib` has 0.08 in place of 0.07 on index_1 of A's setup rise table, and `truncated.lib` ends inside the cell.

`wp_gpn_1.spice` is the extracted netlist of wp_gpn_1 cut down to its precharge devices and output inverters, with the subcircuit's ports continued on a second line.
