* behavioural stand-ins for the offset bench, never a cell
* the slewing comparator with its upper clamp at 0.4 of the rail, so OUT never reaches half the rail
.subckt comparator VDD VSS INP INN OUT CT
bmid mid VSS v = v(VDD, VSS) / 2
btop top VSS v = 0.4 * v(VDD, VSS)
bdrive VSS slew i = (standin_irise + standin_ifall) / 2 * tanh(1e4 * (v(INP, INN) - standin_vos))
+ + (standin_irise - standin_ifall) / 2 * tanh(1e4 * (v(INP, INN) - standin_vos)) ** 2
cslew slew VSS 1p
rmid slew mid 10g
dtop slew top clamp
dbottom VSS slew clamp
.model clamp d(is=1e-12 n=0.01)
bout OUT VSS v = v(slew, VSS)
rtail VDD CT 1.9meg
.ends comparator

* sinks the comparator's tail and load, and sources the op-amp's currents and the ready sense
.subckt bias_generator VDD VSS OT OL CT CL RD
iot VDD OT 0.5u
iol VDD OL 1u
ict CT VSS 1u
icl CL VSS 1u
ird VDD RD 0.25u
.ends bias_generator
