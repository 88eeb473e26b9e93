* reset: DC leakage that the feedback chain returns
.param k=8 cf=1
.include runs.inc

* draw leakage of the detector's own sign out of in
ileak in 0 dc 0
.save v(xdut.csa) @n.xdut.xcsa.xrfb.xr1.nsg13_lv_nmos[ids]

.control
set num_threads=1

* keep state in the const plot, since each analysis makes a plot of its own
setplot const
let level0 = 0
let gate = 0
let capacity = 0
let chain = 0
let case = 0

* run CF = 1 pF, then 8 pF, whose feedback-group legs raise the chain current
while case lt 2
  let c = 1
  if case = 1
    let c = 8
  end
  alterparam cf = $&c
  reset

  * sweep on a 100 pA step to the knee, where the CSA level is up 0.1 V
  dc ileak -100p 50n 100p
  meas dc base find v(xdut.csa) at=0
  meas dc chain0 find @n.xdut.xcsa.xrfb.xr1.nsg13_lv_nmos[ids] at=0
  let const.level0 = base
  let const.gate = chain0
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

  * then on a 200th of the span around the knee, with the chain current there
  * The fine sweep starts at zero leakage on that step. Each point then starts
  * from the one before, because an operating point of its own near the knee
  * fails gmin and source stepping at tt with CF = 8 pF.
  dc ileak 0 $&final $&spacing
  let knee = level0 + 0.1
  meas dc leak when v(xdut.csa)=$&knee rise=1
  meas dc chain_at find @n.xdut.xcsa.xrfb.xr1.nsg13_lv_nmos[ids] at=$&leak
  let const.capacity = leak
  let const.chain = chain_at
  setplot const
  echo "CF = $&c pF: CSA level $&level0 V, chain $&gate A without leakage, capacity $&capacity A with $&chain A in the chain"

  if case = 0
    let capacity_pa = capacity*1e12
    let gate_pa = gate*1e12
    let chain_pa = chain*1e12
  else
    let capacity_cf8_pa = capacity*1e12
    let gate_cf8_pa = gate*1e12
    let chain_cf8_pa = chain*1e12
  end
  let case = case + 1
end

print capacity_pa gate_pa chain_pa
print capacity_cf8_pa gate_cf8_pa chain_cf8_pa
.endc
.end
