* Whole channel
.include spice/slice_array.spice
.include spice/csa.spice
.include spice/shaper.spice
.include spice/woodstack.spice
.include fixture.inc
xdut in out iref en0 en1 en2 en3 en4 en5 en6 en7 cf0 cf1 cf2 vdd 0 woodstack
