* transmission-gate multiplexer from the input port A and the bidirectional port B onto Y, one gate always on,
* and an output inverter
.SUBCKT tgmux A B S Z VDD VSS
*.PININFO A:I B:B S:I Z:O VDD:P VSS:G
* select inverter
MNS SB S VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MPS SB S VDD VDD sg13_lv_pmos W=1.12u L=0.13u
* A onto Y while S is low, B while S is high
MNA A SB Y VSS sg13_lv_nmos W=0.74u L=0.13u
MPA A S Y VDD sg13_lv_pmos W=1.12u L=0.13u
MNB B S Y VSS sg13_lv_nmos W=0.74u L=0.13u
MPB B SB Y VDD sg13_lv_pmos W=1.12u L=0.13u
* output inverter
MNZ Z Y VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MPZ Z Y VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS
