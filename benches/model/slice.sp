* model block: one slice on the bias block, open loop above 1 Hz
* The bench servo holds out at in plus the channel's level shift at DC, so the
* slice sits at its operating point in the CSA without the feedback network.
.param vshift=0.09

* supply, reference and bias lines
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref vbp vcg vcn vbn ibo ibb ibr vref vdd 0 bias

* one slice, switched on
xslice in out vbp vcg vcn vbn vdd vdd 0 slice

* bench servo and the noise input
rservo out servo 1g
cservo servo 0 1
vshift servo held dc {vshift}
vin in held dc 0 ac 1

.control
set num_threads=1
op
let vin_op = v(in)
let vout_op = v(out)
let gm_mi = @n.xslice.xmi.nsg13_lv_nmos[gm]
let cgg_mi = @n.xslice.xmi.nsg13_lv_nmos[cgg]
let id_mi = @n.xslice.xmi.nsg13_lv_nmos[ids]
let gm_mcf = @n.xslice.xmcf.nsg13_lv_pmos[gm]

* fold node: MCI and MF drains, MCF source
let cx_mci = @n.xslice.xmci.nsg13_lv_nmos[cdd] + @n.xslice.xmci.nsg13_lv_nmos[cjd]
let cx_mf = @n.xslice.xmf.nsg13_lv_pmos[cdd] + @n.xslice.xmf.nsg13_lv_pmos[cjd]
let cx_mcf = @n.xslice.xmcf.nsg13_lv_pmos[css] + @n.xslice.xmcf.nsg13_lv_pmos[cjs]
let c_fold = cx_mci + cx_mf + cx_mcf

* output node: MCF and ML drains
let c_out = @n.xslice.xmcf.nsg13_lv_pmos[cdd] + @n.xslice.xmcf.nsg13_lv_pmos[cjd] + @n.xslice.xml.nsg13_lv_nmos[cdd] + @n.xslice.xml.nsg13_lv_nmos[cjd]
print vin_op vout_op gm_mi cgg_mi id_mi gm_mcf c_fold c_out

* input-referred noise with each device's share, first, so the spectrum is noise1
set filetype=binary
noise v(out) vin dec 20 1k 1g 1
write slice_noise.raw noise1.all

* open-loop gain at 1 kHz, above the servo
ac dec 20 1k 1g
let gain_1k = abs(v(out)[0])
print gain_1k
.endc
.end
