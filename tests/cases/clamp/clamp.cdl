.SUBCKT wp_padvdd_clamp VDD_ADD iovdd iovss vss
*.PININFO VDD_ADD:B iovdd:B iovss:B vss:B
XR1 VDD_ADD rc sub! rhigh w=1.08u l=100u
XC1 rc vss cap_cmim w=20u l=50u
MN1 a rc vss vss sg13_lv_nmos m=1 w=2u l=130n ng=1
MCL VDD_ADD a vss vss sg13_lv_nmos m=1 w=100u l=130n ng=20
.ENDS
