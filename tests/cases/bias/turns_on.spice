* behavioural stand-in for the bias and bias_start benches, never a cell
* every output turns on as the rail passes 1.50 V, and the generator itself draws 1.20 uA
.subckt bias_generator VDD VSS OT OL CT CL RD
.param on_rail=1.5
bon on 0 v = 0.5 * (1 + tanh((v(VDD, VSS) - {on_rail}) / 2m))
rload on 0 1meg
bot VDD OT i = 0.5u * v(on)
bol VDD OL i = 1.0u * v(on)
brd VDD RD i = 0.25u * v(on)
bct CT VSS i = 1.0u * v(on)
bcl CL VSS i = 1.1u * v(on)
bown VDD VSS i = 1.2u * v(on)
.ends bias_generator
