* Core supply pad of the adder supply VDD_ADD with an RC-triggered rail clamp. While VDD_ADD rises faster
* than the trigger's time constant, rc lags behind it, the three inverters turn the clamp's gate on, and the
* clamp carries the discharge from VDD_ADD to vss. At a steady supply rc follows VDD_ADD and the clamp is off.
.SUBCKT wp_padvdd_clamp VDD_ADD iovdd iovss vss
*.PININFO VDD_ADD:B iovdd:B iovss:B vss:B

* RC trigger
XR1 VDD_ADD rc sub! rhigh w=0.5u l=200u
XC1 rc vss cap_cmim w=16u l=70u

* inverter chain
MN1 a rc vss vss sg13_lv_nmos m=1 w=2u l=130n ng=1
MP1 a rc VDD_ADD VDD_ADD sg13_lv_pmos m=1 w=6u l=130n ng=1
MN2 b a vss vss sg13_lv_nmos m=1 w=10u l=130n ng=2
MP2 b a VDD_ADD VDD_ADD sg13_lv_pmos m=1 w=20u l=130n ng=4
MN3 g b vss vss sg13_lv_nmos m=1 w=40u l=130n ng=8
MP3 g b VDD_ADD VDD_ADD sg13_lv_pmos m=1 w=160u l=130n ng=32

* clamp at the least length
MCL VDD_ADD g vss vss sg13_lv_nmos m=1 w=1200u l=130n ng=240

* substrate taps under the iovss and vss strips of the ring
XT1 iovss sub! ptap1
XT2 vss sub! ptap1
.ENDS
