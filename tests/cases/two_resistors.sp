Two noisy resistors for the noise breakdown
* Writes two_resistors.raw: 1 kOhm and 4 kOhm from the input node to ground, with per-device spectra.

* Charge injection into the input node
I1 0 in dc 0 ac 1
Ra in 0 1k
Rb in 0 4k
C1 in 0 10p

* Ideal buffer
E1 out 0 in 0 1

.control
set num_threads=1
noise v(out) I1 dec 50 1k 1G 1
setplot noise1
set filetype=binary
write two_resistors.raw
.endc
.end
