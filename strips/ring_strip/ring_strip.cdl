* Ring test strip: the adder's supply VDD_ADD between two rail-breaks, with a kit pad on either side.
* The two pads' vdd pieces are joined by the rest of the ring.
.SUBCKT ring_strip iovdd iovss vdd vss VDD_ADD
*.PININFO iovdd:B iovss:B vdd:B vss:B VDD_ADD:B
XLEFT iovdd iovss vdd vss sg13g2_IOPadIOVss
XBREAK1 iovdd iovss vss wp_railbreak
XSEGMENT iovdd iovss VDD_ADD vss ring_standin
XBREAK2 iovdd iovss vss wp_railbreak
XRIGHT iovdd iovss vdd vss sg13g2_IOPadIOVss
.ENDS

* the stand-in for the supply pad's segment, whose only devices are its substrate taps
.SUBCKT ring_standin iovdd iovss VDD_ADD vss
*.PININFO iovdd:B iovss:B VDD_ADD:B vss:B
XR0 iovss sub! ptap1 w=79.5u l=79.5u
XR1 vss sub! ptap1 w=0.3u l=79.5u
.ENDS
