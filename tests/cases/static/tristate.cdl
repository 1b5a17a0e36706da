* three-state inverter: Y is the complement of A while EN is high and floats while EN is low
.SUBCKT tristate A EN Y VDD VSS
*.PININFO A:I EN:I Y:O VDD:P VSS:G
* enable inverter
MNE ENB EN VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MPE ENB EN VDD VDD sg13_lv_pmos W=1.12u L=0.13u
* clocked inverter onto Y
MN1 Y EN n1 VSS sg13_lv_nmos W=0.74u L=0.13u
MN2 n1 A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP1 Y ENB p1 VDD sg13_lv_pmos W=1.12u L=0.13u
MP2 p1 A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS
