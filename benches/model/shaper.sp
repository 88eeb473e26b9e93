* model block: shaper and buffer from the CSA output
* vcsa stands in for the CSA's low output impedance and carries the test step.
.param vcsa_op=0.35

* supply, reference and bias lines
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref vbp vcg vcn vbn ibo ibb ibr vref vdd 0 bias

* shaper and buffer with the chip load
vcsa csa 0 dc {vcsa_op} ac 1 pwl(0 {vcsa_op} 1u {vcsa_op} 1.002u {vcsa_op+0.01})
xshaper csa rc ibo vref vdd 0 shaper
xbuffer rc out ibb vdd 0 buffer
cload out 0 10p
rload out 0 1meg

.control
set num_threads=1
op

* output noise first, so the spectrum is the plot noise1
set filetype=binary
noise v(out) vcsa dec 20 1k 1g 1
write shaper_noise.raw noise1.all

* load that the shaper puts on the CSA
ac lin 1 10k 10k
let c_load = abs(imag(i(vcsa)))/(2*pi*10k)
print c_load

* transfer
ac dec 20 1k 1g
write shaper_ac.raw v(out)

* step response to a 10 mV rise, as the CSA gives for electrons
tran 2n 8u
set filetype=ascii
wrdata shaper_step.txt v(out)
.endc
.end
