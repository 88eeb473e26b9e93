* levels: node voltages at rest and at full scale, 3.2 pC at CF = 8 pF
.param k=8 cf=8 charge=3.2p
.include channel.inc

.control
set num_threads=1
op
tran 4n 4u
meas tran in_rest find v(in) at=0.99u
meas tran csa_rest find v(xdut.csa) at=0.99u
meas tran csa_peak max v(xdut.csa) from=1u to=4u
meas tran ota_rest find v(xdut.xshaper.ota) at=0.99u
meas tran ota_low min v(xdut.xshaper.ota) from=1u to=4u
meas tran rc_rest find v(xdut.rc) at=0.99u
meas tran rc_low min v(xdut.rc) from=1u to=4u
meas tran out_rest find v(out) at=0.99u
meas tran out_low min v(out) from=1u to=4u
meas tran fold_rest find v(xdut.xcsa.xarray.xs0.fold) at=0.99u
meas tran fold_low min v(xdut.xcsa.xarray.xs0.fold) from=1u to=4u
meas tran vref_rest find v(xdut.vref) at=0.99u
let csa_headroom = fold_low - csa_peak
print in_rest csa_rest csa_peak ota_rest ota_low rc_rest rc_low out_rest out_low fold_rest fold_low vref_rest csa_headroom
.endc
.end
