* change: false pulse and settling after a change of en or cf
.param k=8 cf=1 test=0
.include runs.inc

* place the test pulse for the reference peaks, and the fine time grid at both edges
xtest in hit start=10u charge={test}
xgrid1 grid start={tchange}
xgrid2 grid start={tback}
.save v(out) v(xdut.csa)

.control
set num_threads=1

* keep state in the const plot, since each analysis makes a plot of its own
setplot const
let lone = 0
let out_op = 0
let csa_op = 0
let base = 0
let high = 0
let low = 0
let last = 0
let settle = 0
let hold = 10m

* measure the reference peak and operating point at k = 8 and 1 with CF = 1 pF, and at k = 8 with 8 pF
let setting = 0
while setting lt 3
  let kk = 8
  let cc = 1
  if setting = 1
    let kk = 1
  end
  if setting = 2
    let cc = 8
  end
  alterparam k = $&kk
  alterparam k2 = $&kk
  alterparam cf = $&cc
  alterparam cf2 = $&cc
  alterparam test = 0.1p
  reset
  op
  let const.out_op = v(out)
  let const.csa_op = v(xdut.csa)
  tran 20u 13u
  meas tran lone_base find v(out) at=9.98u
  meas tran lone_low min v(out) from=10u to=13u
  let const.lone = lone_base - lone_low
  setplot const
  echo "setting k $&kk, CF $&cc pF: out $&out_op V, CSA $&csa_op V, test peak $&lone V"
  if setting = 0
    let lone_k8 = lone
    let out_k8 = out_op
    let csa_k8 = csa_op
  end
  if setting = 1
    let lone_k1 = lone
    let out_k1 = out_op
    let csa_k1 = csa_op
  end
  if setting = 2
    let lone_cf8 = lone
    let out_cf8 = out_op
    let csa_cf8 = csa_op
  end
  let setting = setting + 1
end

* switch en from k = 8 to 1 and back, then cf from 1 to 8 pF and back, each held 10 ms
let run = 0
while run lt 2
  alterparam k = 8
  alterparam cf = 1
  alterparam k2 = 8
  alterparam cf2 = 1
  if run = 0
    alterparam k2 = 1
  else
    alterparam cf2 = 8
  end
  let back = 10u + hold
  alterparam tchange = 10u
  alterparam tback = $&back
  alterparam test = 0
  reset
  let tend = 10u + 2*hold
  tran 20u $&tend
  set run_plot = $curplot
  setplot const

  let edge = 0
  while edge lt 2
    let start = 10u + edge*hold
    let stop = start + hold
    let ahead = start - 20n
    let ending = stop - 20n
    let out_final = out_k8
    let csa_final = csa_k8
    let ref = lone_k8
    if edge = 0
      if run = 0
        let out_final = out_k1
        let csa_final = csa_k1
        let ref = lone_k1
      else
        let out_final = out_cf8
        let csa_final = csa_cf8
        let ref = lone_cf8
      end
    end

    * take the false pulse as the larger excursion of out from its level before the edge
    setplot $run_plot
    meas tran edge_base find v(out) at=$&ahead
    meas tran edge_high max v(out) from=$&start to=$&stop
    meas tran edge_low min v(out) from=$&start to=$&stop
    let const.base = edge_base
    let const.high = edge_high
    let const.low = edge_low
    setplot const
    let false_mv = 1e3*(high - base)
    if base - low gt high - base
      let false_mv = 1e3*(low - base)
    end
    let false_fc = 100*false_mv*1m/ref

    * find when out and the CSA last left 1 mV of the new operating point
    let index = 0
    foreach node out xdut.csa
      let final = out_final
      if index = 1
        let final = csa_final
      end
      let upper = final + 1m
      let lower = final - 1m
      setplot $run_plot
      meas tran node_top max v($node) from=$&start to=$&stop
      meas tran node_bottom min v($node) from=$&start to=$&stop
      meas tran node_end find v($node) at=$&ending
      let const.last = node_end
      let const.settle = start
      if node_top gt upper
        meas tran upper_at when v($node)=$&upper cross=last from=$&start to=$&stop
        let const.settle = upper_at
      end
      if node_bottom lt lower
        meas tran lower_at when v($node)=$&lower cross=last from=$&start to=$&stop
        if lower_at gt settle
          let const.settle = lower_at
        end
      end
      setplot const
      if abs(last - final) gt 1m
        echo "$node is more than 1 mV off its operating point at the end of the hold"
        print hold_too_short
      end
      if index = 0
        let out_ms = (settle - start)*1e3
      else
        let csa_ms = (settle - start)*1e3
      end
      let index = index + 1
    end
    echo "run $&run edge $&edge: false pulse $&false_mv mV ($&false_fc fC), out within 1 mV after $&out_ms ms, CSA after $&csa_ms ms"

    if run = 0
      if edge = 0
        let en_down_mv = false_mv
        let en_down_fc = false_fc
        let en_down_out_ms = out_ms
        let en_down_csa_ms = csa_ms
      else
        let en_up_mv = false_mv
        let en_up_fc = false_fc
        let en_up_out_ms = out_ms
        let en_up_csa_ms = csa_ms
      end
    else
      if edge = 0
        let cf_up_mv = false_mv
        let cf_up_fc = false_fc
        let cf_up_out_ms = out_ms
        let cf_up_csa_ms = csa_ms
      else
        let cf_down_mv = false_mv
        let cf_down_fc = false_fc
        let cf_down_out_ms = out_ms
        let cf_down_csa_ms = csa_ms
      end
    end
    let edge = edge + 1
  end
  let run = run + 1
end

print en_down_mv en_down_fc en_down_out_ms en_down_csa_ms
print en_up_mv en_up_fc en_up_out_ms en_up_csa_ms
print cf_up_mv cf_up_fc cf_up_out_ms cf_up_csa_ms
print cf_down_mv cf_down_fc cf_down_out_ms cf_down_csa_ms
.endc
.end
