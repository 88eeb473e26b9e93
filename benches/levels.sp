* levels: node voltages and slice 0 saturation margins, at rest and at full scale
.param k=8 cf=8 charge={0.4p*cf}
.include channel.inc

* slice 0 devices, VDS minus Vdsat during the pulse (needs --schematic)
.save v(in) v(out) v(iref) v(xdut.csa) v(xdut.xshaper.ota) v(xdut.rc) v(xdut.vref) v(xdut.vbp)
.save v(xdut.xcsa.xarray.xs0.fold) v(xdut.xcsa.xrfb.ols) v(xdut.xbuffer.src)
.save @n.xdut.xcsa.xarray.xs0.xmi.nsg13_lv_nmos[vsat]
.save @n.xdut.xcsa.xarray.xs0.xmci.nsg13_lv_nmos[vsat]
.save @n.xdut.xcsa.xarray.xs0.xmf.nsg13_lv_pmos[vsat]
.save @n.xdut.xcsa.xarray.xs0.xmcf.nsg13_lv_pmos[vsat]
.save @n.xdut.xcsa.xarray.xs0.xml.nsg13_lv_nmos[vsat]

* buffer follower and sink, VDS minus Vdsat
.save @n.xdut.xbuffer.xmf.nsg13_lv_nmos[vsat] @n.xdut.xbuffer.xms.nsg13_lv_nmos[vsat]

.control
set num_threads=1

* margins at rest, from the operating point
op
let mi_rest = @n.xdut.xcsa.xarray.xs0.xmi.nsg13_lv_nmos[vsat]
let mci_rest = @n.xdut.xcsa.xarray.xs0.xmci.nsg13_lv_nmos[vsat]
let mf_rest = @n.xdut.xcsa.xarray.xs0.xmf.nsg13_lv_pmos[vsat]
let mcf_rest = @n.xdut.xcsa.xarray.xs0.xmcf.nsg13_lv_pmos[vsat]
let ml_rest = @n.xdut.xcsa.xarray.xs0.xml.nsg13_lv_nmos[vsat]
let vbp_rest = v(xdut.vbp)

* feedback chain current (positive out of in) and its drop, ols minus in
let chain_pa = 1e12*@n.xdut.xcsa.xrfb.xr1.nsg13_lv_nmos[ids]
let chain_mv = 1e3*(v(xdut.xcsa.xrfb.ols) - v(in))
let rest_worst = min(min(min(mi_rest, mci_rest), min(mf_rest, mcf_rest)), ml_rest)
print mi_rest mci_rest mf_rest mcf_rest ml_rest rest_worst vbp_rest chain_pa chain_mv

* node levels, then the smallest margins once the CSA step has settled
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
meas tran iref_rest find v(iref) at=0.99u

* follower VGS at rest and where the first RC node is lowest
meas tran src_rest find v(xdut.xbuffer.src) at=0.99u
meas tran rc_low_at min_at v(xdut.rc) from=1u to=4u
meas tran src_at find v(xdut.xbuffer.src) at=rc_low_at
let vgs_rest = rc_rest - src_rest
let vgs_at = rc_low - src_at
let rc_margin = rc_low - vgs_at - 0.1
meas tran mi_full min @n.xdut.xcsa.xarray.xs0.xmi.nsg13_lv_nmos[vsat] from=2u to=4u
meas tran mci_full min @n.xdut.xcsa.xarray.xs0.xmci.nsg13_lv_nmos[vsat] from=2u to=4u
meas tran mf_full min @n.xdut.xcsa.xarray.xs0.xmf.nsg13_lv_pmos[vsat] from=2u to=4u
meas tran mcf_full min @n.xdut.xcsa.xarray.xs0.xmcf.nsg13_lv_pmos[vsat] from=2u to=4u
meas tran ml_full min @n.xdut.xcsa.xarray.xs0.xml.nsg13_lv_nmos[vsat] from=2u to=4u
let csa_headroom = fold_low - csa_peak
let full_worst = min(min(min(mi_full, mci_full), min(mf_full, mcf_full)), ml_full)
print in_rest csa_rest csa_peak ota_rest ota_low rc_rest rc_low out_rest out_low fold_rest fold_low vref_rest iref_rest csa_headroom
print mi_full mci_full mf_full mcf_full ml_full full_worst
print vgs_rest vgs_at rc_margin

* buffer margins at rest and where the first RC node is lowest
meas tran follower_rest find @n.xdut.xbuffer.xmf.nsg13_lv_nmos[vsat] at=0.99u
meas tran sink_rest find @n.xdut.xbuffer.xms.nsg13_lv_nmos[vsat] at=0.99u
meas tran follower_low min @n.xdut.xbuffer.xmf.nsg13_lv_nmos[vsat] from=1u to=4u
meas tran sink_low min @n.xdut.xbuffer.xms.nsg13_lv_nmos[vsat] from=1u to=4u
print follower_rest sink_rest follower_low sink_low
.endc
.end
