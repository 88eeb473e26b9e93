* model block: loop compensation unit on the CSA output
* out is driven at 1 MHz with one unit switched on, then with every unit off.
.param vout_op=0.35 on=1

vdd vdd 0 {vdd}
ven1 en1 0 {vdd*on}
xcomp out en1 0 0 0 0 0 0 0 ccomp
vout out 0 dc {vout_op} ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let unit_on = abs(imag(i(vout)))/(2*pi*1meg)
alterparam on = 0
reset
ac lin 1 1meg 1meg
let unit_off = abs(imag(i(vout)))/(2*pi*1meg)
let c_comp = ac1.unit_on - unit_off
print c_comp
.endc
.end
