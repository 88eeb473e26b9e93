* mirror_variant: slices with a bias mirror each, against the shared lines
.param k=8 cf=1 charge=0.1p
.csparam injected={charge}

* Each slice makes its own four gate lines from a 10 uA reference, with the
* generators of the bias cell, the filter resistors of the shared lines and one
* eighth of their capacitance, so the array spends the same filter area.
.subckt slice_mirror in out ib en vdd vss
xslice in out vbp vcg vcn vbn en vdd vss slice

* reference, cut off with the slice
xmen ib en nref vss sg13_lv_nmos w=2u l=0.13u ng=1
xmn0 nref nref vss vss sg13_lv_nmos w=10u l=2u ng=2
xmp0 pref pref vdd vdd sg13_lv_pmos w=10u l=2u ng=2
xmn1 pref nref vss vss sg13_lv_nmos w=10u l=2u ng=2

* MF line
xrsr vdd fsrc vss rsil w=0.5u l=392u b=0
xmpr fdio fdio fsrc vdd sg13_lv_pmos w=11u l=0.75u ng=2
xmn2 fdio nref vss vss sg13_lv_nmos w=9u l=2u ng=2
xrfp fdio vbp vss rhigh w=0.5u l=368u b=0
xcfp vbp vdd cap_cmim w=142.2u l=142.2u

* MCF line
xmpc cdio cdio vdd vdd sg13_lv_pmos w=1.74u l=2u ng=1
xmn3 cdio nref vss vss sg13_lv_nmos w=5u l=2u ng=1
xrfc cdio vcg vss rhigh w=0.5u l=400u b=0
xcfc vcg vdd cap_cmim w=35u l=35u

* MCI line
xmp5 ndtop pref vdd vdd sg13_lv_pmos w=3u l=2u ng=1
xmcr ndtop ndtop ndmid vss sg13_lv_nmos w=0.6u l=0.5u ng=1
xmir ndmid ndmid vss vss sg13_lv_nmos w=5u l=0.5u ng=1
xrfcn ndtop vcn vss rhigh w=0.5u l=2000u b=0
xcfcn vcn vss cap_cmim w=70u l=70u

* ML line
xmp1 ndio pref vdd vdd sg13_lv_pmos w=6u l=2u ng=1
xmnl ndio ndio vss vss sg13_lv_nmos w=15u l=6u ng=3
xrfn ndio vbn vss rhigh w=0.5u l=2200u b=0
xcfn vbn vss cap_cmim w=60.6u l=60.6u
.ends slice_mirror

* Eight 10 uA references from the channel's reference gate, one per slice
.subckt references iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd vss
xmn iref_p iref vss vss sg13_lv_nmos w=10u l=2u ng=2
xmp iref_p iref_p vdd vdd sg13_lv_pmos w=10u l=2u ng=2
xm0 ib0 iref_p vdd vdd sg13_lv_pmos w=10u l=2u ng=2
xm1 ib1 iref_p vdd vdd sg13_lv_pmos w=10u l=2u ng=2
xm2 ib2 iref_p vdd vdd sg13_lv_pmos w=10u l=2u ng=2
xm3 ib3 iref_p vdd vdd sg13_lv_pmos w=10u l=2u ng=2
xm4 ib4 iref_p vdd vdd sg13_lv_pmos w=10u l=2u ng=2
xm5 ib5 iref_p vdd vdd sg13_lv_pmos w=10u l=2u ng=2
xm6 ib6 iref_p vdd vdd sg13_lv_pmos w=10u l=2u ng=2
xm7 ib7 iref_p vdd vdd sg13_lv_pmos w=10u l=2u ng=2
.ends references

* Channel with the variant array; the shared bias still feeds rfb, the shaper and the buffer
.subckt woodstack_mirror in out iref en0 en1 en2 en3 en4 en5 en6 en7 cf0 cf1 cf2 vdd vss
xbias iref vbp vcg vcn vbn ibo ibb ibr vref vdd vss bias
xrefs iref ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd vss references
xs0 in csa ib0 en0 vdd vss slice_mirror
xs1 in csa ib1 en1 vdd vss slice_mirror
xs2 in csa ib2 en2 vdd vss slice_mirror
xs3 in csa ib3 en3 vdd vss slice_mirror
xs4 in csa ib4 en4 vdd vss slice_mirror
xs5 in csa ib5 en5 vdd vss slice_mirror
xs6 in csa ib6 en6 vdd vss slice_mirror
xs7 in csa ib7 en7 vdd vss slice_mirror
* wiring of the drawn array, lumped
cin in vss 328f
cout csa vss 257f
xfbank in csa cf0 cf1 cf2 vdd vss fbank
xrfb in csa ibr vbn en0 en1 en2 en3 en4 en5 en6 en7 cf0 cf1 cf2 vdd vss rfb
xcomp csa en1 en2 en3 en4 en5 en6 en7 vss ccomp
xshaper csa rc ibo vref vdd vss shaper
xbuffer rc out ibb vdd vss buffer
.ends woodstack_mirror

.include spice/shaper.spice
.include fixture.inc
xdut in out iref en0 en1 en2 en3 en4 en5 en6 en7 cf0 cf1 cf2 vdd 0 woodstack_mirror

.control
set num_threads=1

* ENC and power at k = 8, CF = 1 pF
op
tran 2n 4u
meas tran base find v(out) at=0.99u
meas tran low min v(out) from=1u to=4u
meas tran supply avg i(vdd) from=0.5u to=0.99u
let volts_per_electron = (base - low)/(injected/1.602176634e-19)
let mw = -supply*v(vdd)[0]*1000
noise v(out) iq dec 20 1k 1g
let enc_e = noise2.onoise_total/tran1.volts_per_electron

* shaped peak at 1 pC, CF = 8 pF, k = 8 then k = 1
alterparam cf = 8
alterparam charge = 1p
alterparam k = 8
reset
op
tran 2n 4u
meas tran base find v(out) at=0.99u
meas tran low min v(out) from=1u to=4u
let peak8 = base - low
alterparam k = 1
reset
op
tran 2n 4u
meas tran base find v(out) at=0.99u
meas tran low min v(out) from=1u to=4u
let peak1 = base - low

let enc_mirror_e = noise2.enc_e
let power_mirror_mw = tran1.mw
let change_mirror_pct = 100*abs(tran3.peak1/tran2.peak8 - 1)
print enc_mirror_e power_mirror_mw change_mirror_pct
.endc
.end
