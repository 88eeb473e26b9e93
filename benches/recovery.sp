* recovery: full-scale and overload recovery of the channel
.param k=8 cf=8 charge=3.2p test=0 delay=1m t0=10u
.include runs.inc

* place the large hit, then the test pulse on the fine time grid
xbig in hit start={t0} charge={charge}
xtest in hit start={t0+delay} charge={test}
xgrid grid start={t0+delay}
.save v(out) v(xdut.csa)

.control
set num_threads=1

* keep state in the const plot, since each analysis makes a plot of its own
setplot const
let lone = 0
let base = 0
let band = 0
let csa0 = 0
let low_at = 0
let high_at = 0
let top = 0
let last = 0
let csa_last = 0
let csa_back = 0
let peak = 0
let rest = 0
let good = 0
let case = 0

* run full scale and ten times it, at CF = 8 pF and at CF = 1 pF
while case lt 4
  let c = 8
  let q = 3.2p
  let tend = 30m
  if case = 1
    let q = 32p
    let tend = 80m
  end
  if case = 2
    let c = 1
    let q = 0.4p
  end
  if case = 3
    let c = 1
    let q = 4p
    let tend = 80m
  end
  alterparam cf = $&c

  * measure the lone test pulse, whose peak is the reference
  if case ne 1
    if case ne 3
      alterparam charge = 0
      alterparam test = 0.1p
      alterparam delay = 0
      reset
      tran 20u 13u
      meas tran lone_base find v(out) at=9.98u
      meas tran lone_low min v(out) from=10u to=13u
      let const.lone = lone_base - lone_low
      setplot const
    end
  end

  * run the large hit alone, with full scale at the output from the test pulse
  alterparam charge = $&q
  alterparam test = 0
  alterparam delay = $&tend
  reset
  tran 100u $&tend
  let full = lone*4*c
  meas tran out0 find v(out) at=9.98u
  meas tran csa_rest find v(xdut.csa) at=9.98u
  let const.base = out0
  let const.csa0 = csa_rest
  let const.band = 0.01*full
  let lowband = out0 - 0.01*full
  let highband = out0 + 0.01*full
  meas tran low_time when v(out)=$&lowband cross=last
  meas tran high max v(out) from=10u to=$&tend
  meas tran out_end find v(out) at=$&tend
  meas tran csa_end find v(xdut.csa) at=$&tend
  let const.low_at = low_time
  let const.top = high
  let const.last = out_end
  let const.csa_last = csa_end
  let csa_mark = csa_rest + 1m
  meas tran csa_time when v(xdut.csa)=$&csa_mark cross=last
  let const.csa_back = csa_time
  if high gt highband
    meas tran high_time when v(out)=$&highband cross=last
    let const.high_at = high_time
  else
    let const.high_at = 0
  end
  setplot const

  * check that the output and the CSA end inside their bands, or the run is too short to judge
  if abs(last - base) gt band
    echo "case $&case: the output is still outside its band at $&tend s"
    print output_not_recovered
  end
  if abs(csa_last - csa0) gt 1m
    echo "case $&case: the CSA is still more than 1 mV off at $&tend s"
    print csa_not_recovered
  end
  let out_time = low_at
  if high_at gt low_at
    let out_time = high_at
  end
  let out_time = out_time - 10u
  echo "case $&case: output back within 1% of full scale after $&out_time s, CSA within 1 mV after $&csa_back s"

  * search the test pulse delay, which must pass late, down to the output's recovery
  let lo = out_time
  let hi = 2*csa_back
  let trial = 0
  while trial lt 7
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
    let tstop = 10u + delay + 3u
    let before = 10u + delay - 20n
    let after = 10u + delay
    alterparam test = 0.1p
    alterparam delay = $&delay
    reset
    tran 100u $&tstop
    meas tran test_base find v(out) at=$&before
    meas tran test_low min v(out) from=$&after to=$&tstop
    let const.peak = test_base - test_low
    setplot const
    let error = 100*(peak/lone - 1)
    let good = abs(error) lt 1
    echo "case $&case trial $&trial: test pulse $&delay s after the hit, peak error $&error %, pass $&good"
    if trial = 0
      if good = 0
        echo "the test pulse is not back within 1% at twice the CSA's recovery"
        print late_test_failed
      end
    end
    if trial = 1
      if good = 1
        let hi = lo
        let trial = 7
      end
    end
    if trial gt 1
      if trial lt 7
        if good = 1
          let hi = delay
        else
          let lo = delay
        end
      end
    end
    let trial = trial + 1
  end

  if case = 0
    let full8_out_us = out_time*1e6
    let full8_test_ms = hi*1e3
    let full8_csa_ms = (csa_back - 10u)*1e3
  end
  if case = 1
    let over8_out_us = out_time*1e6
    let over8_test_ms = hi*1e3
    let over8_csa_ms = (csa_back - 10u)*1e3
  end
  if case = 2
    let full1_out_us = out_time*1e6
    let full1_test_ms = hi*1e3
    let full1_csa_ms = (csa_back - 10u)*1e3
  end
  if case = 3
    let over1_out_us = out_time*1e6
    let over1_test_ms = hi*1e3
    let over1_csa_ms = (csa_back - 10u)*1e3
  end
  let case = case + 1
end

print full8_out_us full8_test_ms full8_csa_ms
print over8_out_us over8_test_ms over8_csa_ms
print full1_out_us full1_test_ms full1_csa_ms
print over1_out_us over1_test_ms over1_csa_ms
.endc
.end
