name: opamp_cap
kit: ihp-sg13g2
device: cap_cmim
unit: {w: 10.0, l: 10.0}
ratio: [6]
groups: [CC]
pattern: row
dummies: off
# no diffusion in the cell, and cap_cmim has no body terminal for a ring to tie
guard_ring: {kind: none}
ports: [TOP, BOT]
nets:
  CC: {p: TOP, m: BOT}
