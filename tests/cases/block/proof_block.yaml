name: proof_block
kit: ihp-sg13g2
ports: [VSS, IN, OUT, EN]
instances:
  XM: proof_mirror
  XS: proof_switch
nets:
  VSS: [XM.VSS, XS.VSS]
  IN: [XM.G]
  MID: [XM.D, XS.S]
  OUT: [XS.D]
  EN: [XS.EN]
rows:
  - [XM]
  - [XS]
