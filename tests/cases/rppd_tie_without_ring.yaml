name: bias_resistor
kit: ihp-sg13g2
device: rppd
unit: {w: 0.5, l: 20.0}
ratio: [22]
groups: [RS]
pattern: common_centroid
dummies: on
guard_ring: {kind: none}
ports: [RS, VSS]
nets:
  RS: {p: RS, m: VSS}
  dummy: {p: VSS, m: VSS}
