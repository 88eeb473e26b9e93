* gain_full: shaped peak change from k = 8 to k = 1 at 3.2 pC
.param k=8 cf=8 charge=3.2p
.include channel.inc

.control
set num_threads=1

* k = 8
alterparam k = 8
reset
op
tran 2n 4u
meas tran base find v(out) at=0.99u
meas tran low min v(out) from=1u to=4u
let peak8 = base - low

* k = 1
alterparam k = 1
reset
op
tran 2n 4u
meas tran base find v(out) at=0.99u
meas tran low min v(out) from=1u to=4u
let peak1 = base - low

let change_pct = 100*abs(tran2.peak1/tran1.peak8 - 1)
print change_pct
.endc
.end
