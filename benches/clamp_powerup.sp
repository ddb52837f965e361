clamp_powerup, power-up ramp of wp_padvdd_clamp

* The ramp ends at 1.2 V at every corner, as the specification states. The operating point takes the dc
* value, which gives the static leakage at the end of the ramp.
vadd vdd_add 0 dc 1.2 pwl(0 0 100u 1.2)
viovdd iovdd 0 3.3
xpad vdd_add iovdd 0 0 wp_padvdd_clamp

.control
set num_threads=1
op
let static = -i(vadd)

tran 0.1u 125u 0 0.5u
let supply = -i(vadd)
meas tran ipeak max supply from=0 to=100u > clamp_powerup.meas
meas tran settled find supply at=120u >> clamp_powerup.meas

let ipeak_ma = ipeak * 1e3
let settle_ratio = settled / op1.static
print ipeak_ma
print settle_ratio
rusage time > clamp_powerup.time
.endc
.end
