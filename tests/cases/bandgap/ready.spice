* behavioural stand-in for the bandgap_start bench, never a cell
* REF_OK is high above a rail of standin_ready_rail, and low below it, through a 10 mV wide tanh
* VREF follows standin_vref_slope * (rail - standin_vref_rail) up to standin_vref, so a large slope
* makes it a step at standin_vref_rail
* PGATE sinks 1 uA while REF_OK is low and standin_ioff once it is high
.subckt bandgap VDD VSS VREF OPOUT PGATE REF_OK CT CL
bref VREF VSS v = min(standin_vref, max(0, standin_vref_slope * (v(VDD, VSS) - standin_vref_rail)))
bready ready VSS v = 0.5 * (1 + tanh((v(VDD, VSS) - standin_ready_rail) / 10m))
rready ready VSS 1meg
bok REF_OK VSS v = v(VDD, VSS) * v(ready, VSS)
bop OPOUT VSS v = max(0, v(VDD, VSS) - 1.2)
binj PGATE VSS i = standin_ioff + 1u * (1 - v(ready, VSS))
* one idle npn13G2 unit, for the benches' alterparam of the kit's subcircuit
xidle VSS VSS VSS VSS npn13g2 nx=1
.ends bandgap
