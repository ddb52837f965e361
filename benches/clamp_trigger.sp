clamp_trigger, time constant and on-time of the trigger of wp_padvdd_clamp

* an ideal source holds VDD_ADD while the clamp conducts, and its 1 ns step is fast against the trigger
vadd vdd_add 0 pwl(0 0 1n {vdd})
viovdd iovdd 0 3.3
xpad vdd_add iovdd 0 0 wp_padvdd_clamp

.control
set num_threads=1
tran 1n 20u 0 20n
let level = v(vdd_add)[length(time) - 1]
let charged = level * (1 - exp(-1))
let half = level / 2
meas tran tau trig at=0 targ v(xpad.rc) val=charged rise=1 > clamp_trigger.meas
meas tran ontime trig v(xpad.g) val=half rise=1 targ v(xpad.g) val=half fall=1 >> clamp_trigger.meas

let tau_us = tau * 1e6
let ontime_us = ontime * 1e6
print tau_us
print ontime_us
rusage time > clamp_trigger.time
.endc
.end
