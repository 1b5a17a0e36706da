* a buffer of two inverter instances inside a top cell, written with lower-case keywords and continuation
* lines; R1 joins the buffer to the output port and C1 loads it
.subckt inv A Y VDD VSS
*.pininfo A:I Y:O
+ VDD:P VSS:G
mn1 Y A VSS VSS sg13_lv_nmos
+ W=0.74u L=0.13u
mp1 Y A VDD VDD
+ sg13_lv_pmos W=1.12u L=0.13u
.ends inv
.subckt buf A Y VDD VSS
*.pininfo A:I Y:O VDD:P VSS:G
xa A n VDD VSS inv
xb n
+ Y VDD VSS / inv
.ends
.SUBCKT top A Z VDD VSS
*.PININFO A:I Z:O VDD:P VSS:G
XB1 A y VDD VSS buf
R1 y Z 10k
C1 y VSS 1f
.ENDS
