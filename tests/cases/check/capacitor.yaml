name: capacitor
kit: ihp-sg13g2
device: cap_cmim
unit: {w: 5.0, l: 5.0}
ratio: [1, 1]
groups: [C1, C2]
pattern: interdigitated
dummies: off
guard_ring: none
ports: [P, M1, M2]
nets:
  C1: {p: P, m: M1}
  C2: {p: P, m: M2}
