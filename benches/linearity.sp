* linearity: shaped peak against charge, 0.356 to 3.2 pC in nine points
.param k=8 cf=8 charge=0.356p
.include channel.inc

.control
set num_threads=1
setplot const
let peaks = vector(9)
let charges = vector(9)
let charges[0] = 0.3556
let charges[1] = 0.7111
let charges[2] = 1.0667
let charges[3] = 1.4222
let charges[4] = 1.7778
let charges[5] = 2.1333
let charges[6] = 2.4889
let charges[7] = 2.8444
let charges[8] = 3.2000

* 0.356 pC
alterparam charge = 0.3556p
reset
op
tran 4n 4u
meas tran base find v(out) at=0.99u
meas tran low min v(out) from=1u to=4u
let const.peaks[0] = base - low

* 0.711 pC
alterparam charge = 0.7111p
reset
op
tran 4n 4u
meas tran base find v(out) at=0.99u
meas tran low min v(out) from=1u to=4u
let const.peaks[1] = base - low

* 1.067 pC
alterparam charge = 1.0667p
reset
op
tran 4n 4u
meas tran base find v(out) at=0.99u
meas tran low min v(out) from=1u to=4u
let const.peaks[2] = base - low

* 1.422 pC
alterparam charge = 1.4222p
reset
op
tran 4n 4u
meas tran base find v(out) at=0.99u
meas tran low min v(out) from=1u to=4u
let const.peaks[3] = base - low

* 1.778 pC
alterparam charge = 1.7778p
reset
op
tran 4n 4u
meas tran base find v(out) at=0.99u
meas tran low min v(out) from=1u to=4u
let const.peaks[4] = base - low

* 2.133 pC
alterparam charge = 2.1333p
reset
op
tran 4n 4u
meas tran base find v(out) at=0.99u
meas tran low min v(out) from=1u to=4u
let const.peaks[5] = base - low

* 2.489 pC
alterparam charge = 2.4889p
reset
op
tran 4n 4u
meas tran base find v(out) at=0.99u
meas tran low min v(out) from=1u to=4u
let const.peaks[6] = base - low

* 2.844 pC
alterparam charge = 2.8444p
reset
op
tran 4n 4u
meas tran base find v(out) at=0.99u
meas tran low min v(out) from=1u to=4u
let const.peaks[7] = base - low

* 3.200 pC
alterparam charge = 3.2000p
reset
op
tran 4n 4u
meas tran base find v(out) at=0.99u
meas tran low min v(out) from=1u to=4u
let const.peaks[8] = base - low

* best-fit line and the largest deviation, as a share of the full-scale peak
setplot const
let slope = (mean(charges*peaks) - mean(charges)*mean(peaks))/(mean(charges*charges) - mean(charges)^2)
let offset = mean(peaks) - slope*mean(charges)
let deviation = abs(peaks - (slope*charges + offset))
let inl_pct = 100*vecmax(deviation)/peaks[8]
print inl_pct
.endc
.end
