* behavioural stand-in for the vref_temp and bandgap_start benches, never a cell
* a sound reference (the shape of shaped.spice with neither bow nor errors) whose REF_OK never rises
.subckt bandgap VDD VSS VREF OPOUT PGATE REF_OK CT CL
.param k={114 / 22} n=24 boltzmann_over_charge={1.380649e-23 / 1.602176634e-19}
bref VREF VSS v = 1.05
be3 e3 VSS v = v(VREF, VSS) - k * boltzmann_over_charge * (temper + 273.15) * ln(n)
be2 e2 VSS v = 0.6 - 1.9m * (temper - 27)
ba a VSS v = v(e2, VSS) + (v(VREF, VSS) - v(e3, VSS)) / k
bop OPOUT VSS v = max(0, v(VDD, VSS) - 1.2)
rok REF_OK VSS 1meg
* one idle npn13G2 unit, for the benches' alterparam of the kit's subcircuit
xidle VSS VSS VSS VSS npn13g2 nx=1
.ends bandgap
