footprint: inv
inputs: [A]
outputs:
  Y: "!A"
arcs:
  - {related: A, pin: Y, sense: negative_unate, rise: ["0 1"], fall: ["0 1"]}
leakage: ["0", "1"]
