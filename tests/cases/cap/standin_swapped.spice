* behavioural stand-in of opamp_cap with its ports in the other order
.subckt opamp_cap BOT TOP
C1 TOP BOT 450f
C2 TOP 0 20f
C3 BOT 0 50f
.ends opamp_cap
