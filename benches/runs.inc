* Channel for the datasheet runs
.include spice/slice_array.spice
.include spice/csa.spice
.include spice/shaper.spice
.include spice/woodstack.spice
xdut in out iref en0 en1 en2 en3 en4 en5 en6 en7 cf0 cf1 cf2 vdd 0 woodstack

* Set powerup = 1 to ramp vdd, iref and the high settings from zero over ramp.
* en steps from k to k2 at tchange and back at tback, and cf from cf to cf2,
* with edges of edge. Otherwise this is the fixture of channel.inc.
.param k2={k} cf2={cf}
.param powerup=0 ramp=1u edge=10n tchange=1 tback=2
.param rise={10n+ramp}

* ramp the supply and reference
vdd vdd 0 pwl(0 {vdd*(1-powerup)} 10n {vdd*(1-powerup)} {rise} {vdd})
iref vdd iref pwl(0 {10u*(1-powerup)} 10n {10u*(1-powerup)} {rise} 10u)

* drive one setting line before tchange, until tback and after
.subckt setting s before=0 after=0
v1 s 0 pwl(0 {before*(1-powerup)} 10n {before*(1-powerup)} {rise} {before}
+ {tchange} {before} {tchange+edge} {after} {tback} {after} {tback+edge} {before})
.ends setting

* drive the slice enables through 1 kOhm, en0 to en(k-1) high
xen0 en0s setting before={vdd*(k>=1)} after={vdd*(k2>=1)}
xen1 en1s setting before={vdd*(k>=2)} after={vdd*(k2>=2)}
xen2 en2s setting before={vdd*(k>=3)} after={vdd*(k2>=3)}
xen3 en3s setting before={vdd*(k>=4)} after={vdd*(k2>=4)}
xen4 en4s setting before={vdd*(k>=5)} after={vdd*(k2>=5)}
xen5 en5s setting before={vdd*(k>=6)} after={vdd*(k2>=6)}
xen6 en6s setting before={vdd*(k>=7)} after={vdd*(k2>=7)}
xen7 en7s setting before={vdd*(k>=8)} after={vdd*(k2>=8)}
ren0 en0s en0 1k
ren1 en1s en1 1k
ren2 en2s en2 1k
ren3 en3s en3 1k
ren4 en4s en4 1k
ren5 en5s en5 1k
ren6 en6s en6 1k
ren7 en7s en7 1k

* drive the feedback code through 1 kOhm, CF = (1 + code) pF
xcf0 cf0s setting before={vdd*(floor((cf-1)/1)-2*floor((cf-1)/2))} after={vdd*(floor((cf2-1)/1)-2*floor((cf2-1)/2))}
xcf1 cf1s setting before={vdd*(floor((cf-1)/2)-2*floor((cf-1)/4))} after={vdd*(floor((cf2-1)/2)-2*floor((cf2-1)/4))}
xcf2 cf2s setting before={vdd*floor((cf-1)/4)} after={vdd*floor((cf2-1)/4)}
rcf0 cf0s cf0 1k
rcf1 cf1s cf1 1k
rcf2 cf2s cf2 1k

* add the detector and chip load
.param cdet=10p
cdet in 0 {cdet}
cload out 0 10p
rload out 0 1meg

* draw a charge pulse of 2 ns edges and 10 ns width out of in
.subckt hit n start=1 charge=0
i1 n 0 pwl(0 0 {start} 0 {start+2n} {charge/10n} {start+10n} {charge/10n} {start+12n} 0)
.ends hit

* Force a time point every 50 ns for 2 us after start. The shaped peak needs
* steps of this size, and the millisecond tails between hits run far coarser.
.subckt grid start=1
v1 g 0 pwl(0 0 {start} 0 {start+50n} 0 {start+100n} 0 {start+150n} 0 {start+200n} 0
+ {start+250n} 0 {start+300n} 0 {start+350n} 0 {start+400n} 0 {start+450n} 0 {start+500n} 0
+ {start+550n} 0 {start+600n} 0 {start+650n} 0 {start+700n} 0 {start+750n} 0 {start+800n} 0
+ {start+850n} 0 {start+900n} 0 {start+950n} 0 {start+1000n} 0 {start+1050n} 0 {start+1100n} 0
+ {start+1150n} 0 {start+1200n} 0 {start+1250n} 0 {start+1300n} 0 {start+1350n} 0 {start+1400n} 0
+ {start+1450n} 0 {start+1500n} 0 {start+1550n} 0 {start+1600n} 0 {start+1650n} 0 {start+1700n} 0
+ {start+1750n} 0 {start+1800n} 0 {start+1850n} 0 {start+1900n} 0 {start+1950n} 0 {start+2000n} 0)
r1 g 0 1k
.ends grid

* Start the operating point near its solution, as in channel.inc. With powerup
* the supply starts at zero and so do the guesses.
.nodeset v(xdut.vbp)={(0.668+2.02*(vdd-1.2))*(1-powerup)} v(xdut.vcg)={(0.479+1.58*(vdd-1.2))*(1-powerup)}
.nodeset v(xdut.vcn)={(0.723-2.67*(vdd-1.2))*(1-powerup)} v(xdut.vbn)={(0.304-0.90*(vdd-1.2))*(1-powerup)}
.nodeset v(xdut.vref)={(0.718-1.64*(vdd-1.2))*(1-powerup)} v(xdut.ibr)={(0.377-0.83*(vdd-1.2))*(1-powerup)}
.nodeset v(xdut.ibo)={(0.277-1.07*(vdd-1.2))*(1-powerup)} v(xdut.ibb)={(0.351-1.07*(vdd-1.2))*(1-powerup)}
.nodeset v(in)={(0.258-1.37*(vdd-1.2))*(1-powerup)} v(xdut.csa)={(0.346-1.30*(vdd-1.2))*(1-powerup)}
.nodeset v(xdut.xcsa.xrfb.g)={(0.428-3.40*(vdd-1.2))*(1-powerup)}
.nodeset v(xdut.xshaper.ota)={(0.898-2.06*(vdd-1.2))*(1-powerup)} v(xdut.rc)={(0.898-2.06*(vdd-1.2))*(1-powerup)}
.nodeset v(xdut.xshaper.xota.da)={(0.857+2.37*(vdd-1.2))*(1-powerup)} v(xdut.xshaper.xota.fb)={(0.862+2.47*(vdd-1.2))*(1-powerup)}
.nodeset v(out)={(0.637-0.59*(vdd-1.2))*(1-powerup)}

* Each slice's MCF gate switch node also starts on vcg, because the reset and
* rate decks otherwise fail gmin and source stepping at tt. The names are those
* of the extracted array.
.nodeset v(xdut.xcsa.xarray.xs0_cg)={(0.479+1.58*(vdd-1.2))*(1-powerup)}
.nodeset v(xdut.xcsa.xarray.xs1_cg)={(0.479+1.58*(vdd-1.2))*(1-powerup)}
.nodeset v(xdut.xcsa.xarray.xs2_cg)={(0.479+1.58*(vdd-1.2))*(1-powerup)}
.nodeset v(xdut.xcsa.xarray.xs3_cg)={(0.479+1.58*(vdd-1.2))*(1-powerup)}
.nodeset v(xdut.xcsa.xarray.xs4_cg)={(0.479+1.58*(vdd-1.2))*(1-powerup)}
.nodeset v(xdut.xcsa.xarray.xs5_cg)={(0.479+1.58*(vdd-1.2))*(1-powerup)}
.nodeset v(xdut.xcsa.xarray.xs6_cg)={(0.479+1.58*(vdd-1.2))*(1-powerup)}
.nodeset v(xdut.xcsa.xarray.xs7_cg)={(0.479+1.58*(vdd-1.2))*(1-powerup)}
