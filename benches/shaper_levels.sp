* shaper_levels: follower headroom at full scale, 3.2 pC at CF = 8 pF
.param k=8 cf=8 charge=3.2p
.include channel.inc

.control
set num_threads=1
op
tran 4n 4u

* follower VGS at rest and where the first RC node is lowest
meas tran rc_rest find v(xdut.rc) at=0.99u
meas tran src_rest find v(xdut.xbuffer.src) at=0.99u
meas tran rc_low min v(xdut.rc) from=1u to=4u
meas tran rc_low_at min_at v(xdut.rc) from=1u to=4u
meas tran src_at find v(xdut.xbuffer.src) at=rc_low_at
meas tran src_low min v(xdut.xbuffer.src) from=1u to=4u
meas tran ota_low min v(xdut.xshaper.ota) from=1u to=4u
meas tran out_low min v(out) from=1u to=4u
let vgs_rest = rc_rest - src_rest
let vgs_at = rc_low - src_at
let rc_margin = rc_low - vgs_at - 0.1
let rc_margin_rest_vgs = rc_low - vgs_rest - 0.1
print vgs_rest vgs_at rc_low rc_margin rc_margin_rest_vgs src_low ota_low out_low
.endc
.end
