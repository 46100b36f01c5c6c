* behavioural stand-in for the vref_temp bench, never a cell
* VREF is standin_vref at 40 C and 3.3 V, bows down by standin_bow at 0 and 80 C, tilts by standin_slope
* per kelvin and moves by standin_line per volt of the rail
* the VBEs are drawn from VREF, so that VBE3 + K VT ln N lies standin_model_cold above VREF at 0 C and
* standin_model_hot above it at 80 C (linear between), and VBE3 + K (VBE1 - VBE2) lies standin_delta above it
.subckt bandgap VDD VSS VREF OPOUT PGATE REF_OK CT CL
.param k={114 / 22} n=24 boltzmann_over_charge={1.380649e-23 / 1.602176634e-19}
bref VREF VSS v = standin_vref - standin_bow * ((temper - 40) / 40) ** 2 + standin_slope * (temper - 40)
+ + standin_line * (v(VDD, VSS) - 3.3)

* model and delta recomputes
bmodel model VSS v = standin_model_cold + (standin_model_hot - standin_model_cold) * temper / 80
rmodel model VSS 1meg
be3 e3 VSS v = v(VREF, VSS) + v(model, VSS) - k * boltzmann_over_charge * (temper + 273.15) * ln(n)
be2 e2 VSS v = 0.6 - 1.9m * (temper - 27)
ba a VSS v = v(e2, VSS) + (v(VREF, VSS) - v(e3, VSS) + standin_delta) / k

bop OPOUT VSS v = standin_opout
bok REF_OK VSS v = v(VDD, VSS)
* one idle npn13G2 unit, for the benches' alterparam of the kit's subcircuit
xidle VSS VSS VSS VSS npn13g2 nx=1
.ends bandgap
