name: single
kit: ihp-sg13g2
device: sg13_hv_pmos
unit: {w: 2.0, l: 2.0, ng: 1}
ratio: [3]
groups: [M1]
matched: []
pattern: interdigitated
dummies: off
guard_ring: {kind: ntap, pitch: 2.0}
ports: [VDD, G, D]
nets:
  M1: {d: D, g: G, s: VDD, b: VDD}
