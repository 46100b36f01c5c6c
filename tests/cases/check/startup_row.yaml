name: startup_row
kit: ihp-sg13g2
device: sg13_hv_pmos
unit: {w: 0.3, l: 10.0, ng: 1}
ratio: [1, 1, 1, 1]
groups: [S1, S2, S3, S4]
matched: []
pattern: row
dummies: off
guard_ring: {kind: ntap, pitch: 2.0}
ports: [VDD, M1, A, M2, SU]
nets:
  S1: {d: M1, g: A, s: VDD, b: VDD}
  S2: {d: A, g: A, s: M1, b: VDD}
  S3: {d: M2, g: SU, s: A, b: VDD}
  S4: {d: SU, g: SU, s: M2, b: VDD}
