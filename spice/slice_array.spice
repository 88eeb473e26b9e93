* Slice array
* Eight slices placed centre out (left to right: 6 4 2 0 1 3 5 7), so the first
* k slices keep their centroid near the middle of the array. Wire loads come
* from the extracted layout, so this netlist has none.
.subckt slice_array in out vbp vcg vcn vbn en0 en1 en2 en3 en4 en5 en6 en7 vdd vss

* slices
xs0 in out vbp vcg vcn vbn en0 vdd vss slice
xs1 in out vbp vcg vcn vbn en1 vdd vss slice
xs2 in out vbp vcg vcn vbn en2 vdd vss slice
xs3 in out vbp vcg vcn vbn en3 vdd vss slice
xs4 in out vbp vcg vcn vbn en4 vdd vss slice
xs5 in out vbp vcg vcn vbn en5 vdd vss slice
xs6 in out vbp vcg vcn vbn en6 vdd vss slice
xs7 in out vbp vcg vcn vbn en7 vdd vss slice

.ends slice_array
