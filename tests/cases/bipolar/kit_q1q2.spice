* bipolar_q1q2 in the form of the rendered cell, kit npn13G2 units, for the short real runs
.subckt bipolar_q1q2 A E2 VSS
XQ1_1 A A VSS VSS npn13G2 Nx=1
XQ2_1 E2 E2 VSS VSS npn13G2 Nx=1
XQ2_2 E2 E2 VSS VSS npn13G2 Nx=1
XQ2_3 E2 E2 VSS VSS npn13G2 Nx=1
XQ2_4 E2 E2 VSS VSS npn13G2 Nx=1
XQ2_5 E2 E2 VSS VSS npn13G2 Nx=1
XQ2_6 E2 E2 VSS VSS npn13G2 Nx=1
XQ2_7 E2 E2 VSS VSS npn13G2 Nx=1
XQ2_8 E2 E2 VSS VSS npn13G2 Nx=1
XQ2_9 E2 E2 VSS VSS npn13G2 Nx=1
XQ2_10 E2 E2 VSS VSS npn13G2 Nx=1
XQ2_11 E2 E2 VSS VSS npn13G2 Nx=1
XQ2_12 E2 E2 VSS VSS npn13G2 Nx=1
XQ2_13 E2 E2 VSS VSS npn13G2 Nx=1
XQ2_14 E2 E2 VSS VSS npn13G2 Nx=1
XQ2_15 E2 E2 VSS VSS npn13G2 Nx=1
XQ2_16 E2 E2 VSS VSS npn13G2 Nx=1
XQ2_17 E2 E2 VSS VSS npn13G2 Nx=1
XQ2_18 E2 E2 VSS VSS npn13G2 Nx=1
XQ2_19 E2 E2 VSS VSS npn13G2 Nx=1
XQ2_20 E2 E2 VSS VSS npn13G2 Nx=1
XQ2_21 E2 E2 VSS VSS npn13G2 Nx=1
XQ2_22 E2 E2 VSS VSS npn13G2 Nx=1
XQ2_23 E2 E2 VSS VSS npn13G2 Nx=1
XQ2_24 E2 E2 VSS VSS npn13G2 Nx=1
XDUM_1 VSS VSS VSS VSS npn13G2 Nx=1
XDUM_2 VSS VSS VSS VSS npn13G2 Nx=1
XDUM_3 VSS VSS VSS VSS npn13G2 Nx=1
XDUM_4 VSS VSS VSS VSS npn13G2 Nx=1
XDUM_5 VSS VSS VSS VSS npn13G2 Nx=1
XDUM_6 VSS VSS VSS VSS npn13G2 Nx=1
XDUM_7 VSS VSS VSS VSS npn13G2 Nx=1
XDUM_8 VSS VSS VSS VSS npn13G2 Nx=1
XDUM_9 VSS VSS VSS VSS npn13G2 Nx=1
XDUM_10 VSS VSS VSS VSS npn13G2 Nx=1
XDUM_11 VSS VSS VSS VSS npn13G2 Nx=1
XDUM_12 VSS VSS VSS VSS npn13G2 Nx=1
XDUM_13 VSS VSS VSS VSS npn13G2 Nx=1
XDUM_14 VSS VSS VSS VSS npn13G2 Nx=1
XDUM_15 VSS VSS VSS VSS npn13G2 Nx=1
XDUM_16 VSS VSS VSS VSS npn13G2 Nx=1
XDUM_17 VSS VSS VSS VSS npn13G2 Nx=1
XDUM_18 VSS VSS VSS VSS npn13G2 Nx=1
XDUM_19 VSS VSS VSS VSS npn13G2 Nx=1
XDUM_20 VSS VSS VSS VSS npn13G2 Nx=1
XDUM_21 VSS VSS VSS VSS npn13G2 Nx=1
XDUM_22 VSS VSS VSS VSS npn13G2 Nx=1
XDUM_23 VSS VSS VSS VSS npn13G2 Nx=1
XDUM_24 VSS VSS VSS VSS npn13G2 Nx=1
.ends bipolar_q1q2
