* enc_scaling: ENC at k = 1 over ENC at k = 8
.param k=8 cf=1 charge=0.1p
.csparam injected={charge}
.include channel.inc

.control
set num_threads=1

* k = 8
alterparam k = 8
reset
op
tran 2n 4u
meas tran base find v(out) at=0.99u
meas tran low min v(out) from=1u to=4u
let volts_per_electron = (base - low)/(injected/1.602176634e-19)
noise v(out) iq dec 20 1k 1g
let enc8 = onoise_total/tran1.volts_per_electron

* k = 1
alterparam k = 1
reset
op
tran 2n 4u
meas tran base find v(out) at=0.99u
meas tran low min v(out) from=1u to=4u
let volts_per_electron = (base - low)/(injected/1.602176634e-19)
noise v(out) iq dec 20 1k 1g
let enc1 = onoise_total/tran2.volts_per_electron

let enc8_e = noise2.enc8
let enc1_e = noise4.enc1
let ratio = enc1_e/enc8_e
print enc8_e enc1_e ratio
.endc
.end
