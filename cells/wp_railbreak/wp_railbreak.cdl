* Pad ring spacer that carries iovdd, iovss and vss and breaks vdd. Its only devices are the substrate taps
* under the iovss and vss strips, as in the kit's fillers.
.SUBCKT wp_railbreak iovdd iovss vss
*.PININFO iovdd:B iovss:B vss:B
XR0 iovss sub! ptap1 w=3.5u l=3.5u
XR1 vss sub! ptap1 w=0.3u l=3.5u
.ENDS
