* cross-coupled inverter pair whose two nodes are output ports
.SUBCKT pair P N VDD VSS
*.PININFO P:O N:O VDD:P VSS:G
MN1 P N VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP1 P N VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MN2 N P VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP2 N P VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS
