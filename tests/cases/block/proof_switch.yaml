name: proof_switch
kit: ihp-sg13g2
device: sg13_hv_nmos
unit: {w: 2.0, l: 1.0, ng: 1}
ratio: [1]
groups: [MS]
matched: []
pattern: interdigitated
dummies: off
guard_ring: {kind: ptap, pitch: 2.0}
ports: [VSS, EN, D, S]
nets:
  MS: {d: D, g: EN, s: S, b: VSS}
