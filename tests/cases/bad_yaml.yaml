name: core_mirror
kit: ihp-sg13g2
unit: {w: 4.0, l: 10.0, ng: 1
ratio: [1, 1, 1
  groups: PM5, PM6]
