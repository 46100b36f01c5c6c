* behavioural stand-in for the bias_start bench, never a cell
* a generator that never starts, which leaves the bench without a start rail
.subckt bias_generator VDD VSS OT OL CT CL RD
rot VDD OT 1g
rct CT VSS 1g
rown VDD VSS 1g
.ends bias_generator
