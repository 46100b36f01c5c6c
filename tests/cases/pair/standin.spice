* behavioural stand-ins for the pair offset bench, with offsets of known sign and size
* side 1 sees its gate lowered by the offset, so INP must be raised by that much to balance

.subckt pmos_plus_1mv INP INN D1 D2 TAIL WELL
vshift INP gate1 1m
g1 TAIL D1 TAIL gate1 10u
g2 TAIL D2 TAIL INN 10u
.ends pmos_plus_1mv

.subckt nmos_minus_2mv INP INN D1 D2 TAIL VSS
vshift INP gate1 -2m
g1 D1 TAIL gate1 TAIL 20u
g2 D2 TAIL INN TAIL 20u
.ends nmos_minus_2mv

* a fresh offset of sigma 3 mV on every read of the netlist
.subckt pmos_sigma_3mv INP INN D1 D2 TAIL WELL
vshift INP gate1 {agauss(0, 3m, 1)}
g1 TAIL D1 TAIL gate1 10u
g2 TAIL D2 TAIL INN 10u
.ends pmos_sigma_3mv
