name: odd_mirror
kit: ihp-sg13g2
device: sg13_hv_pmos
unit: {w: 2.0, l: 10.0, ng: 1}
ratio: [2, 2, 2, 4, 1]
groups: [PA, PB, OT, OL, RD]
matched: [PA, PB, OT, OL]
pattern: common_centroid
dummies: on
guard_ring: {kind: ntap, pitch: 2.0}
ports: [VDD, PG, NG, OT, OL, RD]
nets:
  PA: {d: PG, g: PG, s: VDD, b: VDD}
  PB: {d: NG, g: PG, s: VDD, b: VDD}
  OT: {d: OT, g: PG, s: VDD, b: VDD}
  OL: {d: OL, g: PG, s: VDD, b: VDD}
  RD: {d: RD, g: PG, s: VDD, b: VDD}
  dummy: {d: VDD, g: VDD, s: VDD, b: VDD}
