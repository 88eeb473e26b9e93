White series noise on 17 pF
* Writes series_bin.raw and series_asc.raw, the noise of a 60 ohm series resistor on 17 pF.

* Charge injection and input node, biased by a noiseless resistor
I1 0 in dc 0 ac 1
Rb in 0 1T noisy=0
C1 in 0 17p

* Series resistor into an ideal amplifier
Rs in x 60
E1 out 0 x 0 1000

.control
set num_threads=1
noise v(out) I1 dec 50 1k 1G
setplot noise1
set filetype=binary
write series_bin.raw
set filetype=ascii
write series_asc.raw
.endc
.end
