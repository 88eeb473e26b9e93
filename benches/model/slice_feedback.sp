* model block: input and feedback capacitance of a slice, on and off
* With in and out held, out is driven first and the current into in is the
* slice's own in to out capacitance. Then in is driven, on and off.
.param vin_op=0.26 vout_op=0.35

* supply, reference and bias lines
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref vbp vcg vcn vbn ibo ibb ibr vref vdd 0 bias

* one slice on and one off, each between held nodes
xon in out vbp vcg vcn vbn vdd vdd 0 slice
xoff inoff outoff vbp vcg vcn vbn 0 vdd 0 slice
vin in 0 dc {vin_op}
vout out 0 dc {vout_op} ac 1
vinoff inoff 0 dc {vin_op} ac 1
voutoff outoff 0 dc {vout_op}

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_feedback = abs(imag(i(vin)))/(2*pi*1meg)
let c_input_off = abs(imag(i(vinoff)))/(2*pi*1meg)
print c_feedback c_input_off

alter vout ac = 0
alter vin ac = 1
ac lin 1 1meg 1meg
let c_input_on = abs(imag(i(vin)))/(2*pi*1meg)
print c_input_on
.endc
.end
