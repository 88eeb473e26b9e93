* gain: shaped peak change from k = 8 to k = 1 at 1 pC
.param k=8 cf=8 charge=1p
.include channel.inc

.control
set num_threads=1

* Each tran solves its own operating point. 5 ns steps move change_pct by
* less than 0.001 points against 2 ns, and the latest peak is near 2.1 us.

* k = 8
alterparam k = 8
reset
tran 5n 3u
meas tran base find v(out) at=0.99u
meas tran low min v(out) from=1u to=3u
let peak8 = base - low

* k = 1
alterparam k = 1
reset
tran 5n 3u
meas tran base find v(out) at=0.99u
meas tran low min v(out) from=1u to=3u
let peak1 = base - low

let change_pct = 100*abs(tran2.peak1/tran1.peak8 - 1)
print change_pct
.endc
.end
