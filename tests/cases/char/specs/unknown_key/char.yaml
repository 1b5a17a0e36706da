footprint: inv
drive: 1
inputs: [A]
outputs:
  Y: "!A"
arcs:
  - {related: A, pin: Y, sense: negative_unate, rise: ["1 0"], fall: ["0 1"]}
leakage: ["0", "1"]
