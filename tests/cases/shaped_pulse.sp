Charge pulse through a CR-(RC)^2 shaper
* Writes shaped_bin.raw and shaped_asc.raw, each with a 1 fC transient and the noise spectrum.

* Charge injection of 0.5 uA for 2 ns, and input node
I1 0 in dc 0 ac 1 pulse(0 0.5u 10n 1n 1n 1n 1)
Rb in 0 1T noisy=0
C1 in 0 17p

* Series resistor into an ideal amplifier of gain 10
Rs in x 60
E1 a 0 x 0 10

* Shaper with tau = 0.5 us, buffered between stages
Cd a b 1n
Rd b 0 500 noisy=0
E2 c 0 b 0 1
R1 c d 500 noisy=0
C2 d 0 1n
E3 e 0 d 0 1
R2 e out 500 noisy=0
C3 out 0 1n

.control
set num_threads=1
set appendwrite

tran 5n 5u
let charge = 0*time + 1e-15
set filetype=binary
write shaped_bin.raw v(out) charge
set filetype=ascii
write shaped_asc.raw v(out) charge

noise v(out) I1 dec 50 1k 1G
setplot noise1
set filetype=binary
write shaped_bin.raw
set filetype=ascii
write shaped_asc.raw
.endc
.end
