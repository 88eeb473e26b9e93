* powerup: settling of the channel after a 1 us supply ramp
.param k=8 cf=1 test=0 delay=10u
.include runs.inc

* place the test pulse on the fine time grid
xtest in hit start={delay} charge={test}
xgrid grid start={delay}
.save v(out) v(in) v(xdut.csa) v(xdut.vbp) v(xdut.vcg) v(xdut.vcn) v(xdut.vbn)
.save v(xdut.vref) v(xdut.ibo) v(xdut.ibb) v(xdut.ibr) v(xdut.xcsa.xrfb.g)
.save v(xdut.xshaper.xota.gn) v(xdut.xbuffer.gs)

.control
set num_threads=1

* keep state in the const plot, since each analysis makes a plot of its own
setplot const
let lone = 0
let final = 0
let last = 0
let settle = 0
let out_at = 0
let csa_at = 0
let peak = 0
let good = 0
let bias_settle_ms = 0
let bias_worst_mv = 0

* solve the operating point at the full supply
op
set op_plot = $curplot

* measure the lone test pulse at the full supply, whose peak is the reference
alterparam test = 0.1p
alterparam delay = 10u
reset
tran 20u 13u
meas tran lone_base find v(out) at=9.98u
meas tran lone_low min v(out) from=10u to=13u
let const.lone = lone_base - lone_low
setplot const

* ramp the supply from zero with no test pulse, every node starting at 0 V
let tend = 200m
alterparam powerup = 1
alterparam test = 0
alterparam delay = 1
reset
tran 100u $&tend uic
set ramp_plot = $curplot

* find when each node and bias line last left 1 mV of its operating point
setplot const
let index = 0
foreach node out xdut.csa xdut.vbp xdut.vcg xdut.vcn xdut.vbn xdut.vref xdut.ibo xdut.ibb xdut.ibr xdut.xcsa.xrfb.g xdut.xshaper.xota.gn xdut.xbuffer.gs
  setplot $op_plot
  let const.final = v($node)
  setplot $ramp_plot
  let upper = final + 1m
  let lower = final - 1m
  meas tran node_end find v($node) at=$&tend
  meas tran node_top max v($node) from=0 to=$&tend
  meas tran node_bottom min v($node) from=0 to=$&tend
  let const.last = node_end
  let const.settle = 0
  if node_top gt upper
    meas tran upper_at when v($node)=$&upper cross=last
    let const.settle = upper_at
  end
  if node_bottom lt lower
    meas tran lower_at when v($node)=$&lower cross=last
    if lower_at gt settle
      let const.settle = lower_at
    end
  end
  setplot const
  let offset_mv = 1e3*(last - final)
  echo "$node: $&last V at the end, $&offset_mv mV off its operating point, within 1 mV after $&settle s"
  if abs(offset_mv) gt 1
    echo "$node has not settled by the end of the ramp run"
    print node_not_settled
  end
  if index = 0
    let out_at = settle
  end
  if index = 1
    let csa_at = settle
  end
  if index = 2
    let vbp_uv = offset_mv*1e3
  end
  if index = 3
    let vcg_uv = offset_mv*1e3
  end
  if index = 4
    let vcn_uv = offset_mv*1e3
  end
  if index = 5
    let vbn_uv = offset_mv*1e3
  end
  if index = 6
    let vref_uv = offset_mv*1e3
  end
  if index = 7
    let ibo_uv = offset_mv*1e3
  end
  if index = 8
    let ibb_uv = offset_mv*1e3
  end
  if index = 9
    let ibr_uv = offset_mv*1e3
  end
  if index = 10
    let chain_gate_uv = offset_mv*1e3
  end
  if index = 11
    let ota_gate_uv = offset_mv*1e3
  end
  if index = 12
    let sink_gate_uv = offset_mv*1e3
  end
  if index gt 1
    if abs(offset_mv) gt abs(bias_worst_mv)
      let bias_worst_mv = offset_mv
    end
    if settle*1e3 gt bias_settle_ms
      let bias_settle_ms = settle*1e3
    end
  end
  let index = index + 1
end

* search the test pulse delay, which must pass at twice the later settling of
* out and the CSA, down to 10 us
let lo = 10u
let hi = 2*out_at
if csa_at gt out_at
  let hi = 2*csa_at
end
let trial = 0
while trial lt 9
  let delay = sqrt(lo*hi)
  if trial = 0
    let delay = hi
  end
  if trial = 1
    let delay = lo
  end

  * round the delay to four digits, so that alterparam passes it exactly
  let unit = 10^(floor(log10(delay)) - 3)
  let delay = floor(delay/unit + 0.5)*unit
  let tstop = delay + 3u
  let before = delay - 20n
  let after = delay
  alterparam test = 0.1p
  alterparam delay = $&delay
  reset
  tran 50u $&tstop uic
  meas tran test_base find v(out) at=$&before
  meas tran test_low min v(out) from=$&after to=$&tstop
  let const.peak = test_base - test_low
  setplot const
  let error = 100*(peak/lone - 1)
  let good = abs(error) lt 1
  echo "trial $&trial: test pulse $&delay s after the ramp, peak error $&error %, pass $&good"
  if trial = 0
    if good = 0
      echo "the test pulse is not within 1% at twice the settling time"
      print late_test_failed
    end
  end
  if trial = 1
    if good = 1
      let hi = lo
      let trial = 9
    end
  end
  if trial gt 1
    if trial lt 9
      if good = 1
        let hi = delay
      else
        let lo = delay
      end
    end
  end
  let trial = trial + 1
end

let baseline_ms = out_at*1e3
let csa_ms = csa_at*1e3
let test_ms = hi*1e3
print baseline_ms csa_ms test_ms bias_settle_ms bias_worst_mv
print vbp_uv vcg_uv vcn_uv vbn_uv vref_uv ibo_uv ibb_uv ibr_uv chain_gate_uv ota_gate_uv sink_gate_uv
.endc
.end
