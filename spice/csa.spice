* Charge-sensitive amplifier
.subckt csa in out vbp vcg vcn vbn ibr en0 en1 en2 en3 en4 en5 en6 en7 cf0 cf1 cf2 vdd vss
xarray in out vbp vcg vcn vbn en0 en1 en2 en3 en4 en5 en6 en7 vdd vss slice_array
xfbank in out cf0 cf1 cf2 vdd vss fbank
xrfb in out ibr vbn en0 en1 en2 en3 en4 en5 en6 en7 cf0 cf1 cf2 vdd vss rfb
xcomp out en1 en2 en3 en4 en5 en6 en7 vss ccomp
xbalance vcg en1 en2 en3 en4 en5 en6 en7 vss vcg_balance
.ends csa
