* two inverters on two power rails, every supply marked B
.SUBCKT twosup A Y VDDA VDDB VSS
*.PININFO A:I Y:O VDDA:B VDDB:B VSS:B
MN1 X A VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP1 X A VDDA VDDA sg13_lv_pmos W=1.12u L=0.13u
MN2 Y X VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MP2 Y X VDDB VDDB sg13_lv_pmos W=1.12u L=0.13u
.ENDS
