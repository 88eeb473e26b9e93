* model block: in to out capacitance of one slice
* out is forced at 1 MHz with in held, so the current into in is the slice's
* own feedback parasitic.
.param vin_op=0.26 vout_op=0.35

* supply, reference and bias lines
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref vbp vcg vcn vbn ibo ibb ibr vref vdd 0 bias

* one slice between held nodes
xslice in out vbp vcg vcn vbn vdd vdd 0 slice
vin in 0 dc {vin_op}
vout out 0 dc {vout_op} ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_feedback = abs(imag(i(vin)))/(2*pi*1meg)
print c_feedback
.endc
.end
