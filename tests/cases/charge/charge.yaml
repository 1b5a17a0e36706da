# Made-up cells for the bench's own tests, with the strike and search of spec/charge.yaml and a walk
# shortened to the speed of these cells.
kit: ihp-sg13g2

cells:
  rail:
    pins: {clock: CLK, data: D, output: Q, power: VDD, ground: VSS}
    nodes: [Q]
    groups: []
    # D high after D low, so Q falls
    states:
      - {walk: [{CLK: 0, D: 0}, {D: 1}], q: 0}
    pulse: &pulse
      rise: {value: 5, unit: ps}
      fall: {value: 50, unit: ps}
    charge: &charge
      low: {value: 0.5, unit: fC}
      high: {value: 500, unit: fC}
      halvings: 8
    # an inverter and a transmission gate settle within tens of ps
    timing: &timing
      settle: {value: 0.5, unit: ns}
      ramp: {value: 20, unit: ps}
      strike: {value: 0.5, unit: ns}
      first_sample: {value: 1, unit: ns}
      second_sample: {value: 2, unit: ns}
      max_step: {value: 100, unit: ps}
    rail: &rail {value: 10, unit: "%"}

  floating:
    pins: {clock: CLK, data: D, output: Q, power: VDD, ground: VSS}
    nodes: [Q]
    groups: []
    # Q high through the open gate, then low, then the gate closed
    states:
      - {walk: [{CLK: 1, D: 1}, {D: 0}, {CLK: 0}], q: 0}
    pulse: *pulse
    charge: *charge
    timing: *timing
    rail: *rail

  failing:
    pins: {clock: CLK, data: D, output: Q, power: VDD, ground: VSS}
    nodes: [Q]
    groups: []
    states:
      - {walk: [{CLK: 0, D: 0}, {D: 1}], q: 0}
    pulse: *pulse
    charge: *charge
    timing: *timing
    rail: *rail
