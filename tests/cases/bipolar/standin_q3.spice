* behavioural stand-in of bipolar_q3 for the bench tests: ideal diodes, Q3 of 3 units
.subckt standin_diode_b c b e bn
D1 b e standin_b
.model standin_b d is=2e-16 n=1.2 eg=0 xti=0
.ends standin_diode_b

.subckt bipolar_q3 E3 VSS
XQ3_1 E3 E3 VSS VSS standin_diode_b
XQ3_2 E3 E3 VSS VSS standin_diode_b
XQ3_3 E3 E3 VSS VSS standin_diode_b
XDUM_1 VSS VSS VSS VSS standin_diode_b
.ends bipolar_q3
