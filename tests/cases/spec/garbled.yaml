# Deliberate bad input for the spec loader's tests: not YAML
kit: ihp-sg13g2
rows:
  - {name: gain, figure: ac.gain_db, min: 22.5, max: 25.5
  - {name: noise: max: 5.0}
