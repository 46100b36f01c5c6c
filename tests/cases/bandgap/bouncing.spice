* behavioural stand-in for the bandgap_start bench, never a cell
* REF_OK rises at a rail of standin_ready_rail, falls again at standin_drop_rail and rises for good at
* standin_again_rail. VREF is 1.05 V from a rail of 1.2 V.
.subckt bandgap VDD VSS VREF OPOUT PGATE REF_OK CT CL
bref VREF VSS v = v(VDD, VSS) > 1.2 ? 1.05 : 0
bready ready VSS v = (v(VDD, VSS) > standin_ready_rail) * (v(VDD, VSS) < standin_drop_rail)
+ + (v(VDD, VSS) > standin_again_rail)
rready ready VSS 1meg
bok REF_OK VSS v = v(VDD, VSS) * v(ready, VSS)
bop OPOUT VSS v = max(0, v(VDD, VSS) - 1.2)
* one idle npn13G2 unit, for the benches' alterparam of the kit's subcircuit
xidle VSS VSS VSS VSS npn13g2 nx=1
.ends bandgap
