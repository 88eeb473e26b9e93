* pulse: peaking time and gain of the channel
.param k=8 cf=1 charge=0.1p
.csparam charge={charge}
.csparam cf={cf}
.include channel.inc

.control
set num_threads=1
op
tran 2n 4u
meas tran base find v(out) at=0.99u
meas tran low min v(out) from=1u to=4u
meas tran tlow min_at v(out) from=1u to=4u
let peak_us = (tlow - 1.001u)*1e6
let gain_norm = (base - low)/(charge/(cf*1p))
print peak_us gain_norm
.endc
.end
