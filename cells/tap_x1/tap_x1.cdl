* well and substrate tie, two sites
.SUBCKT tap_x1 VDD VSS
*.PININFO VDD:P VSS:G
.ENDS
