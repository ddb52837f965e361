clamp_dc, leakage of wp_padvdd_clamp

* iovdd at the kit's typical I/O supply, so that the I/O well strip is reverse biased as in operation
vadd vdd_add 0 {vdd}
viovdd iovdd 0 3.3
xpad vdd_add iovdd 0 0 wp_padvdd_clamp

.control
set num_threads=1
op
let leakage_na = -i(vadd) * 1e9
print leakage_na
rusage time > clamp_dc.time
.endc
.end
