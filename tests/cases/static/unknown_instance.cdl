* a buffer that instantiates an inverter this file does not define
.SUBCKT buf A Y VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
X1 A n VDD VSS inv
X2 n Y VDD VSS inv
.ENDS
