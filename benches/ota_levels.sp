* ota_levels: shaper OTA saturation margins and nulling tracking at rest
.param k=8 cf=1 charge=0
.include channel.inc

.control
set num_threads=1
op

* VDS minus Vdsat of the saturated devices, in mV
let m1_mv = 1e3*@n.xdut.xshaper.xota.xm1.nsg13_lv_nmos[vsat]
let m2_mv = 1e3*@n.xdut.xshaper.xota.xm2.nsg13_lv_nmos[vsat]
let m3_mv = 1e3*@n.xdut.xshaper.xota.xm3.nsg13_lv_pmos[vsat]
let m4_mv = 1e3*@n.xdut.xshaper.xota.xm4.nsg13_lv_pmos[vsat]
let mt_mv = 1e3*@n.xdut.xshaper.xota.xmt.nsg13_lv_nmos[vsat]
let m5_mv = 1e3*@n.xdut.xshaper.xota.xm5.nsg13_lv_pmos[vsat]
let m6_mv = 1e3*@n.xdut.xshaper.xota.xm6.nsg13_lv_nmos[vsat]
let mzs_mv = 1e3*@n.xdut.xshaper.xota.xmzs.nsg13_lv_nmos[vsat]
let mzs_vds = 1e3*@n.xdut.xshaper.xota.xmzs.nsg13_lv_nmos[vds]
let mr5_mv = 1e3*@n.xdut.xshaper.xota.xmr5.nsg13_lv_pmos[vsat]
let mzr_mv = 1e3*@n.xdut.xshaper.xota.xmzr.nsg13_lv_pmos[vsat]
let worst_mv = min(min(min(m1_mv, m2_mv), min(m3_mv, m4_mv)), min(min(mt_mv, m5_mv), min(m6_mv, mzs_mv)))
print m1_mv m2_mv m3_mv m4_mv mt_mv m5_mv m6_mv mzs_mv mzs_vds mr5_mv mzr_mv worst_mv

* replica current against the output stage, and mz against 1/gm of m5
let rep_ua = 1e6*@n.xdut.xshaper.xota.xmr5.nsg13_lv_pmos[ids]
let m5_ua = 1e6*@n.xdut.xshaper.xota.xm5.nsg13_lv_pmos[ids]
let density = 10*rep_ua/m5_ua
let rz_ohm = 1/@n.xdut.xshaper.xota.xmz.nsg13_lv_pmos[gds]
let gm5_ms = 1e3*@n.xdut.xshaper.xota.xm5.nsg13_lv_pmos[gm]
let rz_gm5 = rz_ohm*gm5_ms*1e-3
print rep_ua m5_ua density rz_ohm gm5_ms rz_gm5
let vsg5 = @n.xdut.xshaper.xota.xm5.nsg13_lv_pmos[vgs]
let vsgr5 = @n.xdut.xshaper.xota.xmr5.nsg13_lv_pmos[vgs]
let vsgzr = @n.xdut.xshaper.xota.xmzr.nsg13_lv_pmos[vgs]
let vsgz = @n.xdut.xshaper.xota.xmz.nsg13_lv_pmos[vgs]
print vsg5 vsgr5 vsgzr vsgz
.endc
.end
