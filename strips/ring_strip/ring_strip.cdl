* Ring test strip: the adder's supply pad between two rail-breaks, with a kit pad on either side.
* The two kit pads' vdd pieces are joined by the rest of the ring.
.SUBCKT ring_strip iovdd iovss vdd vss VDD_ADD
*.PININFO iovdd:B iovss:B vdd:B vss:B VDD_ADD:B
XLEFT iovdd iovss vdd vss sg13g2_IOPadIOVss
XBREAK1 iovdd iovss vss wp_railbreak
XSUPPLY VDD_ADD iovdd iovss vss wp_padvdd_clamp
XBREAK2 iovdd iovss vss wp_railbreak
XRIGHT iovdd iovss vdd vss sg13g2_IOPadIOVss
.ENDS
