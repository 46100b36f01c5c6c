* behavioural stand-in of bipolar_q1q2 for the bench tests: ideal diodes, Q2 of 8 units
.subckt standin_diode_a c b e bn
D1 b e standin_a
.model standin_a d is=1e-16 n=1.2 eg=0 xti=0
.ends standin_diode_a

.subckt bipolar_q1q2 A E2 VSS
XQ1_1 A A VSS VSS standin_diode_a
XQ2_1 E2 E2 VSS VSS standin_diode_a
XQ2_2 E2 E2 VSS VSS standin_diode_a
XQ2_3 E2 E2 VSS VSS standin_diode_a
XQ2_4 E2 E2 VSS VSS standin_diode_a
XQ2_5 E2 E2 VSS VSS standin_diode_a
XQ2_6 E2 E2 VSS VSS standin_diode_a
XQ2_7 E2 E2 VSS VSS standin_diode_a
XQ2_8 E2 E2 VSS VSS standin_diode_a
XDUM_1 VSS VSS VSS VSS standin_diode_a
.ends bipolar_q1q2
