* behavioural stand-in of core_resistors for the bench tests: ideal 10 kohm units, R1 of 4 and R2 of 20
.subckt standin_resistor a b bn
R1 a b 10k
.ends standin_resistor

.subckt core_resistors B E2 VREF E3 VSS
XR1_1 B R1_1 VSS standin_resistor
XR1_2 R1_1 R1_2 VSS standin_resistor
XR1_3 R1_2 R1_3 VSS standin_resistor
XR1_4 R1_3 E2 VSS standin_resistor
XR2_1 VREF R2_1 VSS standin_resistor
XR2_2 R2_1 R2_2 VSS standin_resistor
XR2_3 R2_2 R2_3 VSS standin_resistor
XR2_4 R2_3 R2_4 VSS standin_resistor
XR2_5 R2_4 R2_5 VSS standin_resistor
XR2_6 R2_5 R2_6 VSS standin_resistor
XR2_7 R2_6 R2_7 VSS standin_resistor
XR2_8 R2_7 R2_8 VSS standin_resistor
XR2_9 R2_8 R2_9 VSS standin_resistor
XR2_10 R2_9 R2_10 VSS standin_resistor
XR2_11 R2_10 R2_11 VSS standin_resistor
XR2_12 R2_11 R2_12 VSS standin_resistor
XR2_13 R2_12 R2_13 VSS standin_resistor
XR2_14 R2_13 R2_14 VSS standin_resistor
XR2_15 R2_14 R2_15 VSS standin_resistor
XR2_16 R2_15 R2_16 VSS standin_resistor
XR2_17 R2_16 R2_17 VSS standin_resistor
XR2_18 R2_17 R2_18 VSS standin_resistor
XR2_19 R2_18 R2_19 VSS standin_resistor
XR2_20 R2_19 E3 VSS standin_resistor
XDUM_1 VSS VSS VSS standin_resistor
.ends core_resistors
