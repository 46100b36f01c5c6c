name: core_mirror
kit: ihp-sg13g2
device: sg13_hv_pmos
unit: {w: 4.0, l: 10.0, ng: 1}
ratio: [1, 1, 1]
groups: [PM5, PM6, PM7]
pattern: common_centroid
dummies: on
guard_ring: {kind: ptap, pitch: 2.0}
ports: [VDD, PGATE, D5, D6, D7]
nets:
  PM5: {d: D5, g: PGATE, s: VDD, b: VDD}
  PM6: {d: D6, g: PGATE, s: VDD, b: VDD}
  PM7: {d: D7, g: PGATE, s: VDD, b: VDD}
  dummy: {d: VDD, g: VDD, s: VDD, b: VDD}
