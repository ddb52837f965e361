* a netlist of another cell
.subckt wp_railbreak iovdd iovss vss
.ends
