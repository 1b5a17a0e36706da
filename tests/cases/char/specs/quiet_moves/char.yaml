footprint: and2
inputs: [A, B]
outputs:
  Y: "A&B"
arcs:
  - {related: A, pin: Y, sense: positive_unate, rise: ["01 11"], fall: ["11 01"]}
quiet:
  A: {rise: ["01 11"], fall: ["10 00"]}
leakage: ["00", "11"]
