name: core_resistors
kit: ihp-sg13g2
device: rppd
unit: {w: 0.5, l: 7.0}
ratio: [22, 114]
groups: [R1, R2]
pattern: common_centroid
dummies: on
guard_ring: {kind: ptap, pitch: 2.0}
ports: [B, E2, VREF, E3, VSS]
nets:
  R1: {p: B, m: E2}
  R2: {p: VREF, m: E3}
  dummy: {p: VSS, m: VSS}
