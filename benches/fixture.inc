* Channel test fixture
* The detector is cdet (10 pF unless a row sets it) with a current pulse of 2 ns edges and 10 ns width
* starting at 1 us. Settings come through 1 kOhm, and out carries 10 pF and 1 MOhm.

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 10u

* slice enables, en0 to en(k-1) high
ven0 en0s 0 {vdd*(k>=1)}
ven1 en1s 0 {vdd*(k>=2)}
ven2 en2s 0 {vdd*(k>=3)}
ven3 en3s 0 {vdd*(k>=4)}
ven4 en4s 0 {vdd*(k>=5)}
ven5 en5s 0 {vdd*(k>=6)}
ven6 en6s 0 {vdd*(k>=7)}
ven7 en7s 0 {vdd*(k>=8)}
ren0 en0s en0 1k
ren1 en1s en1 1k
ren2 en2s en2 1k
ren3 en3s en3 1k
ren4 en4s en4 1k
ren5 en5s en5 1k
ren6 en6s en6 1k
ren7 en7s en7 1k

* feedback code, CF = (1 + code) pF
vcf0 cf0s 0 {vdd*(floor((cf-1)/1)-2*floor((cf-1)/2))}
vcf1 cf1s 0 {vdd*(floor((cf-1)/2)-2*floor((cf-1)/4))}
vcf2 cf2s 0 {vdd*floor((cf-1)/4)}
rcf0 cf0s cf0 1k
rcf1 cf1s cf1 1k
rcf2 cf2s cf2 1k

* detector, electron charge leaves the input
* scale multiplies every charge, so a row can stand in for cap_cmim 10% low.
.param scale=1 cdet=10p
cdet in 0 {cdet}
iq in 0 dc 0 ac 0 pwl(0 0 1u 0 1.002u {scale*charge/10n} 1.010u {scale*charge/10n} 1.012u 0)

* chip load
cload out 0 10p
rload out 0 1meg
