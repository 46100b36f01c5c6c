name: garbled
kit: ihp-sg13g2
device: [sg13_hv_pmos
unit: {w: 2.0, l: 2.0
