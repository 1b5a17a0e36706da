footprint: and2
inputs: [A, B]
outputs:
  Y: "A&B"
arcs:
  - {related: A, pin: Y, sense: positive_unate, rise: ["00 11"], fall: ["11 01"]}
leakage: ["00", "11"]
