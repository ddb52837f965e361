* a strip as sign-off extracts it, with the split supply and the three others as ports
.subckt strip iovdd vss vdd VDD_ADD
Cw0 VDD_ADD vdd 8.15e-18
.ends
