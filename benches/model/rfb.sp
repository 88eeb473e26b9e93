* model block: feedback chain current and noise at every setting
* in and out are held at the channel's levels, and the current into in is read
* through a 1 Ohm transresistance for .noise.
.param vin_op=0.26 vout_op=0.35 k=8 cf=1 vstep=0

* supply, reference and bias lines
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref vbp vcg vcn vbn ibo ibb ibr vref vdd 0 bias

* enables and feedback code
ven0 en0 0 {vdd*(k>=1)}
ven1 en1 0 {vdd*(k>=2)}
ven2 en2 0 {vdd*(k>=3)}
ven3 en3 0 {vdd*(k>=4)}
ven4 en4 0 {vdd*(k>=5)}
ven5 en5 0 {vdd*(k>=6)}
ven6 en6 0 {vdd*(k>=7)}
ven7 en7 0 {vdd*(k>=8)}
vcf0 cf0 0 {vdd*(floor((cf-1)/1)-2*floor((cf-1)/2))}
vcf1 cf1 0 {vdd*(floor((cf-1)/2)-2*floor((cf-1)/4))}
vcf2 cf2 0 {vdd*floor((cf-1)/4)}

* chain between held nodes
xrfb in out ibr vbn en0 en1 en2 en3 en4 en5 en6 en7 cf0 cf1 cf2 vdd 0 rfb
vheld held 0 dc {vin_op}
vmeas held in dc 0
vout out 0 dc {vout_op+vstep} ac 1
hsense sense 0 vmeas 1

.control
set num_threads=1

* noise current of the chain at k = 8, CF = 1 pF
op
let chain_ref = i(vmeas)
print chain_ref
set filetype=binary
noise v(sense) vout dec 20 1k 1g 1
write rfb_noise.raw noise1.all

* again at k = 1, where the off slices' legs raise the chain current; the
* second noise analysis leaves its spectrum in the plot noise3
alterparam k = 1
reset
op
let chain_k1 = i(vmeas)
print chain_k1
noise v(sense) vout dec 20 1k 1g 1
write rfb_noise_k1.raw noise3.all

* chain current at every setting, into in counted positive, named chain_<k><cf>
foreach setting 11 12 13 14 15 16 17 18 21 22 23 24 25 26 27 28 31 32 33 34 35 36 37 38 41 42 43 44 45 46 47 48 51 52 53 54 55 56 57 58 61 62 63 64 65 66 67 68 71 72 73 74 75 76 77 78 81 82 83 84 85 86 87 88
  let slices = floor($setting/10)
  let feedback = $setting - 10*slices
  alterparam k = $&slices
  alterparam cf = $&feedback
  reset
  op
  let chain = i(vmeas)
  echo "chain_$setting = $&chain"

  * out 0.3 V higher, where the chain runs at its saturation current
  alterparam vstep = 0.3
  reset
  op
  let saturation = i(vmeas)
  echo "saturation_$setting = $&saturation"
  alterparam vstep = 0
end
.endc
.end
