* model block: slice output against a DC input over the CSA swing
.param vin_op=0.26

* supply, reference and bias lines
vdd vdd 0 {vdd}
iref vdd iref 10u
xbias iref vbp vcg vcn vbn ibo ibb ibr vref vdd 0 bias

* one slice, driven open loop
xslice in out vbp vcg vcn vbn vdd vdd 0 slice
vin in 0 dc {vin_op}
.csparam low={vin_op-0.01} high={vin_op+0.01}

.control
set num_threads=1
dc vin $&low $&high 0.05m
set filetype=ascii
wrdata slice_transfer.txt v(out)
.endc
.end
