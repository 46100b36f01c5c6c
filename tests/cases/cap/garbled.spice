* opamp_cap with a line that ngspice cannot read
.subckt opamp_cap TOP BOT
C1 TOP BOT nonsense
.ends opamp_cap
