* power: supply power of the channel at rest
.param k=8 cf=1 charge=0
.include channel.inc

.control
set num_threads=1
op
tran 10n 2u
meas tran supply avg i(vdd) from=1u to=2u
let mw = -supply*v(vdd)[0]*1000
print mw
.endc
.end
