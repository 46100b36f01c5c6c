name: proof_mirror
kit: ihp-sg13g2
device: sg13_hv_nmos
unit: {w: 2.0, l: 2.0, ng: 1}
ratio: [1, 1]
groups: [MA, MB]
matched: []
pattern: interdigitated
dummies: off
guard_ring: {kind: ptap, pitch: 2.0}
ports: [VSS, G, D]
nets:
  MA: {d: G, g: G, s: VSS, b: VSS}
  MB: {d: D, g: G, s: VSS, b: VSS}
