name: array
kit: ihp-sg13g2
device: npn13G2
unit: {Nx: 1}
ratio: [1, 8]
groups: [Q1, Q2]
pattern: common_centroid
dummies: on
guard_ring: {kind: ptap, pitch: 2.0}
ports: [A, E2, VSS]
nets:
  Q1: {c: A, b: A, e: VSS}
  Q2: {c: E2, b: E2, e: VSS}
  dummy: {c: VSS, b: VSS, e: VSS}
