* Whole channel
.include spice/slice_array.spice
.include spice/csa.spice
.include spice/shaper.spice
.include spice/woodstack.spice
.include fixture.inc
xdut in out iref en0 en1 en2 en3 en4 en5 en6 en7 cf0 cf1 cf2 vdd 0 woodstack

* Start the operating point near its solution, from the sign-off corners as a
* line in the supply. The extracted array's thousand single-finger devices
* otherwise defeat gmin and source stepping, and ngspice falls back to a
* transient op that leaves the filtered lines unsettled.
.nodeset v(xdut.vbp)={0.668+2.02*(vdd-1.2)} v(xdut.vcg)={0.479+1.58*(vdd-1.2)}
.nodeset v(xdut.vcn)={0.723-2.67*(vdd-1.2)} v(xdut.vbn)={0.304-0.90*(vdd-1.2)}
.nodeset v(xdut.vref)={0.718-1.64*(vdd-1.2)} v(xdut.ibr)={0.377-0.83*(vdd-1.2)}
.nodeset v(xdut.ibo)={0.277-1.07*(vdd-1.2)} v(xdut.ibb)={0.351-1.07*(vdd-1.2)}
.nodeset v(in)={0.258-1.37*(vdd-1.2)} v(xdut.csa)={0.346-1.30*(vdd-1.2)}
.nodeset v(xdut.xcsa.xrfb.g)={0.428-3.40*(vdd-1.2)}
.nodeset v(xdut.xshaper.ota)={0.898-2.06*(vdd-1.2)} v(xdut.rc)={0.898-2.06*(vdd-1.2)}
.nodeset v(xdut.xshaper.xota.da)={0.857+2.37*(vdd-1.2)} v(xdut.xshaper.xota.fb)={0.862+2.47*(vdd-1.2)}
.nodeset v(out)={0.637-0.59*(vdd-1.2)}
