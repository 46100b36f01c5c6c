* behavioural stand-ins for the offset bench, never a cell
* OUT follows a node that a current charges (standin_irise) or discharges (standin_ifall) into 1 pF, in the
* direction of INP - INN - standin_vos, between diode clamps at the rails; a rail to half the rail takes
* 1 pF * (vdd / 2) / current, and the 10 Gohm to half the rail sets the DC crossing exactly at standin_vos
.subckt comparator VDD VSS INP INN OUT CT
bmid mid VSS v = v(VDD, VSS) / 2
bdrive VSS slew i = (standin_irise + standin_ifall) / 2 * tanh(1e4 * (v(INP, INN) - standin_vos))
+ + (standin_irise - standin_ifall) / 2 * tanh(1e4 * (v(INP, INN) - standin_vos)) ** 2
cslew slew VSS 1p
rmid slew mid 10g
dtop slew VDD clamp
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
