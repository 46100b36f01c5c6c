* behavioural stand-in of bipolar_q1q2 for the monte carlo statistics: a 3 mV sigma on one side
.subckt bipolar_q1q2 A E2 VSS
V1 A VSS 0.6
V2 E2 VSS {0.7 + agauss(0, 3m, 1)}
.ends bipolar_q1q2
