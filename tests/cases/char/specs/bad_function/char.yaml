footprint: and2
inputs: [A, B]
outputs:
  Y: "A &"
arcs:
  - {related: A, pin: Y, sense: positive_unate, rise: ["01 11"], fall: ["11 01"]}
leakage: ["00", "11"]
