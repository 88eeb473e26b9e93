* model block: feedback capacitance at every code
* out is driven at 1 MHz and the current into in is held at AC ground.
.param vin_op=0.26 vout_op=0.35 cf=1

vdd vdd 0 {vdd}
vcf0 cf0 0 {vdd*(floor((cf-1)/1)-2*floor((cf-1)/2))}
vcf1 cf1 0 {vdd*(floor((cf-1)/2)-2*floor((cf-1)/4))}
vcf2 cf2 0 {vdd*floor((cf-1)/4)}
xfbank in out cf0 cf1 cf2 vdd 0 fbank
vin in 0 dc {vin_op}
vout out 0 dc {vout_op} ac 1

.control
set num_threads=1
foreach feedback 1 2 3 4 5 6 7 8
  alterparam cf = $feedback
  reset
  ac lin 1 1meg 1meg
  let capacitance = abs(imag(i(vin)))/(2*pi*1meg)
  echo "cf_code$feedback = $&capacitance"
end
.endc
.end
