* gain_array: shaped peak change from k = 8 to k = 1 at 1 pC, drawn slice array
.param k=8 cf=8 charge=1p

* leaf cells other than the array, from the schematics
.include build/netlist/bias.spice
.include build/netlist/fbank.spice
.include build/netlist/rfb.spice
.include build/netlist/ccomp.spice
.include build/netlist/vcg_balance.spice
.include build/netlist/ota.spice
.include build/netlist/shaper_net.spice
.include build/netlist/buffer.spice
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
