name: bias_mirror
kit: ihp-sg13g2
device: sg13_hv_pmos
unit: {w: 1.0, l: 2.0, ng: 1}
ratio: [2, 2, 4]
groups: [PM1, PM2, PM3]
pattern: common_centroid
dummies: on
guard_ring: {kind: ntap, pitch: 2.0}
ports: [VDD, PGATE, D1, D2, D3]
nets:
  PM1: {d: D1, g: PGATE, s: VDD, b: VDD}
  PM2: {d: D2, g: PGATE, s: VDD, b: VDD}
  PM3: {d: D3, g: PGATE, s: VDD, b: VDD}
  dummy: {d: VDD, g: VDD, s: VDD, b: VDD}
