* CR-(RC)^2 shaper
.subckt shaper csa rc ib vref vdd vss
xota vref sum ota ib vdd vss ota
xnet csa sum ota rc vss shaper_net
.ends shaper
