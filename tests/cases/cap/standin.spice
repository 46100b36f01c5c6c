* behavioural stand-in of opamp_cap with known plate capacitances
.subckt opamp_cap TOP BOT
C1 TOP BOT 900f
C2 TOP 0 50f
C3 BOT 0 20f
.ends opamp_cap
