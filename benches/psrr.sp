* psrr: supply rejection referred to input charge
.param k=8 cf=1 charge=0.1p
.csparam injected={charge}
.include channel.inc

.control
set num_threads=1
op

* output peak per electron, as in the enc bench
tran 2n 4u
set pulse = $curplot
let base = 99
let low = 99
meas tran base find v(out) at=0.99u
meas tran low min v(out) from=1u to=4u
let measured = (base lt 9) & (low lt 9) & (base gt low)
if measured = 0
  echo "a transient measure failed"
end

* check that the operating point settled: a transient op leaves the filtered lines drifting
let drift = 0
foreach line vbp vcg vcn vbn vref
  let line_start = 99
  let line_stop = -99
  meas tran line_start find v(xdut.$line) at=10n
  meas tran line_stop find v(xdut.$line) at=0.99u
  if abs(line_stop - line_start) gt drift
    let drift = abs(line_stop - line_start)
  end
end
let drift_uv = 1e6*drift
echo "largest drift of a bias line before the pulse: $&drift_uv uV"
let settled = drift lt 20u
if settled = 0
  echo "the operating point has not settled"
end
let volts_per_electron = (base - low)/(injected/1.602176634e-19)
let uv_per_electron = 1e6*volts_per_electron
echo "output peak per electron: $&uv_per_electron uV"

* vdd alone carries the AC
alter vdd acmag=1
ac dec 40 1k 1g
let gain = mag(v(out))
let gain_squared = gain*gain
let worst = -1
let worst_hz = -1
let band = -1
meas ac worst max gain from=1k to=10meg
meas ac worst_hz max_at gain from=1k to=10meg
meas ac band integ gain_squared from=1k to=1g
let measured = (worst ge 0) & (worst_hz ge 0) & (band ge 0)
if measured = 0
  echo "an AC measure failed"
end

* ripple of 1 mV and white supply noise of 10 nV/rtHz, in electrons
let valid = {$pulse}.settled & {$pulse}.measured & measured
if valid = 1
  let e_per_mv = 1m*worst/{$pulse}.volts_per_electron
  let enc_supply_e = 10n*sqrt(band)/{$pulse}.volts_per_electron
  print e_per_mv worst_hz enc_supply_e

  * keep the curve in e-/mV for the datasheet plot
  let curve = 1m*gain/{$pulse}.volts_per_electron
  set wr_singlescale
  wrdata psrr_curve.txt curve
end
.endc
.end
