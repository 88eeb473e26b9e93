* enc: equivalent noise charge of the channel from .noise
.param k=8 cf=1 charge=0.1p
.csparam injected={charge}
.include channel.inc

.control
set num_threads=1
op
tran 2n 4u
let base = 99
let low = 99
meas tran base find v(out) at=0.99u
meas tran low min v(out) from=1u to=4u
if (base gt 9) | (low gt 9)
  echo "a transient measure failed"
end
let volts_per_electron = (base - low)/(injected/1.602176634e-19)

* output rest level just before the pulse
if base lt 9
  let baseline_v = base
  print baseline_v
end

* keep the pulse and the spectra for woodstack.enc
let charge = 0*time + injected
set filetype=binary
write noise.raw v(out) charge
set appendwrite

noise v(out) iq dec 20 1k 1g 1
write noise.raw noise1.all
let enc_e = noise2.onoise_total/tran1.volts_per_electron
print enc_e
.endc
.end
