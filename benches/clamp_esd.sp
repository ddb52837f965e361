clamp_esd, discharge into the unpowered VDD_ADD of wp_padvdd_clamp

* nothing is powered, so VDD_ADD has no source and iovdd is grounded
iesd 0 vdd_add pwl(0 0 10n 1.33 160n 1.33 170n 0)
xpad vdd_add 0 0 0 wp_padvdd_clamp

.control
set num_threads=1
tran 0.1n 200n 0 0.5n
let vpeak_v = vecmax(v(vdd_add))
print vpeak_v
rusage time > clamp_esd.time
.endc
.end
