name: proof_novss
kit: ihp-sg13g2
ports: [IN, OUT, EN]
instances:
  XM: proof_mirror
  XS: proof_switch
nets:
  IN: [XM.G]
  MID: [XM.D, XS.S]
  OUT: [XS.D]
  EN: [XS.EN]
rows:
  - [XM]
  - [XS]
