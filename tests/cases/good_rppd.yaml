name: core_resistors
kit: ihp-sg13g2
device: rppd
unit: {w: 0.5, l: 7.0}
ratio: [22, 114]
groups: [R1, R2]
pattern: common_centroid
dummies: off
guard_ring: {kind: none}
ports: [B, VSS, VREF, Q3C]
nets:
  R1: {p: B, m: VSS}
  R2: {p: VREF, m: Q3C}
