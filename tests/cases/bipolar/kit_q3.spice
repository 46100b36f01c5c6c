* bipolar_q3 in the form of the rendered cell, kit npn13G2 units, for the short real runs
.subckt bipolar_q3 E3 VSS
XQ3_1 E3 E3 VSS VSS npn13G2 Nx=1
XQ3_2 E3 E3 VSS VSS npn13G2 Nx=1
XQ3_3 E3 E3 VSS VSS npn13G2 Nx=1
XQ3_4 E3 E3 VSS VSS npn13G2 Nx=1
XQ3_5 E3 E3 VSS VSS npn13G2 Nx=1
XQ3_6 E3 E3 VSS VSS npn13G2 Nx=1
XQ3_7 E3 E3 VSS VSS npn13G2 Nx=1
XQ3_8 E3 E3 VSS VSS npn13G2 Nx=1
XQ3_9 E3 E3 VSS VSS npn13G2 Nx=1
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
.ends bipolar_q3
