* the same strip with VDD_ADD gone from the ports, as if it had been joined to vdd
.subckt strip iovdd vss vdd
.ends
