* woodstack channel
.subckt woodstack in out iref en0 en1 en2 en3 en4 en5 en6 en7 cf0 cf1 cf2 vdd vss
xbias iref vbp vcg vcn vbn ibo ibb ibr vref vdd vss bias
xcsa in csa vbp vcg vcn vbn ibr en0 en1 en2 en3 en4 en5 en6 en7 cf0 cf1 cf2 vdd vss csa
xshaper csa rc ibo vref vdd vss shaper
xbuffer rc out ibb vdd vss buffer
.ends woodstack
