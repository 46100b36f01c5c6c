name: short_string
kit: ihp-sg13g2
device: rppd
unit: {w: 0.5, l: 20.0}
ratio: [8]
groups: [R]
pattern: common_centroid
dummies: on
guard_ring: {kind: ptap, pitch: 2.0}
ports: [A, B, VSS]
nets:
  R: {p: A, m: B}
  dummy: {p: VSS, m: VSS}
outline: {height: 75.0}
