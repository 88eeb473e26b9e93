* shaper_loop: shaper OTA phase margin in its own network, Tian's method
.param k=8 cf=1 charge=0
.include spice/slice_array.spice
.include spice/csa.spice
.include fixture.inc

* channel with the OTA loop broken between its output (a) and the shaper network (x)
xbias iref vbp vcg vcn vbn ibo ibb ibr vref vdd 0 bias
xcsa in csa vbp vcg vcn vbn ibr en0 en1 en2 en3 en4 en5 en6 en7 cf0 cf1 cf2 vdd 0 csa
xota vref sum a ibo vdd 0 ota
vinj a x dc 0 ac 1
iinj 0 x dc 0 ac 0
xnet csa sum x rc 0 shaper_net
xbuffer rc out ibb vdd 0 buffer

* Start the operating point near its solution, from the sign-off corners as a
* line in the supply. The extracted array's thousand single-finger devices
* otherwise defeat gmin and source stepping, and ngspice falls back to a
* transient op that leaves the filtered lines unsettled.
.nodeset v(vbp)={0.668+2.02*(vdd-1.2)} v(vcg)={0.479+1.58*(vdd-1.2)}
.nodeset v(vcn)={0.723-2.67*(vdd-1.2)} v(vbn)={0.304-0.90*(vdd-1.2)}
.nodeset v(vref)={0.718-1.64*(vdd-1.2)} v(ibr)={0.377-0.83*(vdd-1.2)}
.nodeset v(ibo)={0.277-1.07*(vdd-1.2)} v(ibb)={0.351-1.07*(vdd-1.2)}
.nodeset v(in)={0.258-1.37*(vdd-1.2)} v(csa)={0.346-1.30*(vdd-1.2)}
.nodeset v(xcsa.xrfb.g)={0.428-3.40*(vdd-1.2)}
.nodeset v(x)={0.898-2.06*(vdd-1.2)} v(rc)={0.898-2.06*(vdd-1.2)}
.nodeset v(xota.da)={0.857+2.37*(vdd-1.2)} v(xota.fb)={0.862+2.47*(vdd-1.2)}
.nodeset v(out)={0.637-0.59*(vdd-1.2)}

.control
set num_threads=1
op

* voltage injection, then current injection
ac dec 40 1k 3g
let v1 = v(x)
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1k 3g
let i2 = i(vinj)

* return ratio from the two injections
let tv = -(ac1.v1 + 1)/ac1.v1
let ti = -i2/(i2 + 1)
let loop = (tv*ti - 1)/(tv + ti + 2)
let magnitude = abs(loop)
let phase = 180/pi*cph(loop)
meas ac crossover when magnitude=1 fall=last
meas ac phase_at find phase when magnitude=1 fall=last
let pm_deg = 180 + phase_at
print pm_deg crossover
.endc
.end
