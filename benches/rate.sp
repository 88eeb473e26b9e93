* rate: pulse rate limits of the feedback chain
.param k=8 cf=1 charge=0.1p period=1m t0=10u
.include runs.inc

* add DC leakage for the capacity sweep
ileak in 0 dc 0

* place eight hits, the first and the last on the fine time grid
xh1 in hit start={t0} charge={charge}
xh2 in hit start={t0+1*period} charge={charge}
xh3 in hit start={t0+2*period} charge={charge}
xh4 in hit start={t0+3*period} charge={charge}
xh5 in hit start={t0+4*period} charge={charge}
xh6 in hit start={t0+5*period} charge={charge}
xh7 in hit start={t0+6*period} charge={charge}
xh8 in hit start={t0+7*period} charge={charge}
xg1 grid start={t0}
xg8 grid start={t0+7*period}
.save v(out) v(xdut.csa)

.control
set num_threads=1

* keep state in the const plot, since each analysis makes a plot of its own
setplot const
let small_capacity_rate_hz = 0
let small_rate_hz = 0
let small_change_pct = 0
let full_capacity_rate_hz = 0
let full_rate_hz = 0
let full_change_pct = 0
let small_over_pct = 0
let full_over_pct = 0
let capacity = 0
let level0 = 0
let first = 0
let final = 0
let spacing = 0
let change = 0
let creep = 0
let good = 0
let case = 0

* run 0.1 pC at CF = 1 pF, then full scale at CF = 8 pF
while case lt 2
  let q = 0.1p
  let c = 1
  if case = 1
    let q = 3.2p
    let c = 8
  end
  let step = q/(c*1p)
  alterparam charge = $&q
  alterparam cf = $&c
  reset

  * sweep the leakage to the reset capacity, where the CSA level is up 0.1 V,
  * on a 100 pA step and then on a finer step up to just past the knee
  dc ileak -100p 50n 100p
  meas dc base find v(xdut.csa) at=0
  let const.level0 = base
  let knee = base + 0.1
  meas dc leak when v(xdut.csa)=$&knee rise=1
  let const.capacity = leak
  setplot const
  let first = capacity - 500p
  if first lt 0
    let first = 0
  end
  let final = capacity + 300p
  let spacing = (final - first)/200

  * Start the fine sweep at zero leakage on that step. Each point then starts
  * from the one before, because an operating point of its own near the knee
  * fails gmin and source stepping at tt with CF = 8 pF.
  dc ileak 0 $&final $&spacing
  let knee = level0 + 0.1
  meas dc leak when v(xdut.csa)=$&knee rise=1
  let const.capacity = leak
  setplot const
  let limit = capacity/q
  let change_max = 0
  echo "case $&case: capacity $&capacity A, mean-current limit $&limit Hz"

  * search the 1% rate from a quarter of the limit (must pass) and 1.5 times
  * it (must fail), then halve the bracket on a log scale, six trains in all
  let lo = limit/4
  let hi = limit*1.5
  let trial = 0
  while trial lt 6
    let rate = sqrt(lo*hi)
    if trial = 0
      let rate = lo
    end
    if trial = 1
      let rate = hi
    end
    * round the period to four digits, so that alterparam passes it exactly
    let per = 1/rate
    let unit = 10^(floor(log10(per)) - 3)
    let per = floor(per/unit + 0.5)*unit
    let rate = 1/per
    let t7 = 10u + 6*per - 1u
    let t8 = 10u + 7*per - 1u
    let tstop = 10u + 7*per + 3u
    alterparam period = $&per
    reset
    tran 20u $&tstop

    * compare the eighth peak with the first, and the CSA level before each
    meas tran lone_base find v(out) at=9u
    meas tran lone_low min v(out) from=10u to=13u
    meas tran last_base find v(out) at=$&t8
    meas tran last_low min v(out) from=$&t8 to=$&tstop
    meas tran level7 find v(xdut.csa) at=$&t7
    meas tran level8 find v(xdut.csa) at=$&t8
    let const.change = 100*((last_base - last_low)/(lone_base - lone_low) - 1)
    let const.creep = (level8 - level7)/step
    setplot const
    let good = (abs(change) lt 1) and (abs(creep) lt 0.01)
    echo "case $&case trial $&trial: $&rate Hz, peak change $&change %, creep $&creep of a step, pass $&good"
    if trial = 0
      if good = 0
        echo "the train at a quarter of the mean-current limit fails"
        print lower_end_failed
      end
      let change_max = change
    end
    if trial = 1
      if good = 1
        echo "the train at 1.5 times the mean-current limit passes"
        print upper_end_passed
      end
      let change_over = change
    end
    if trial gt 1
      if good = 1
        let lo = rate
        if abs(change) gt abs(change_max)
          let change_max = change
        end
      else
        let hi = rate
      end
    end
    let trial = trial + 1
  end

  if case = 0
    let small_capacity_rate_hz = limit
    let small_rate_hz = sqrt(lo*hi)
    let small_change_pct = change_max
    let small_over_pct = change_over
  else
    let full_capacity_rate_hz = limit
    let full_rate_hz = sqrt(lo*hi)
    let full_change_pct = change_max
    let full_over_pct = change_over
  end
  let case = case + 1
end

print small_capacity_rate_hz small_rate_hz small_change_pct small_over_pct
print full_capacity_rate_hz full_rate_hz full_change_pct full_over_pct
.endc
.end
