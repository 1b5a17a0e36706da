* tie-high, drive x1
* MP1 drives HI with its gate on n, which MN1 holds low from HI. The diode MN2 pulls n down at
* power-up and removes the state with n high and HI floating low, so no gate sits on a rail alone.
.SUBCKT tiehi_x1 HI VDD VSS
*.PININFO HI:O VDD:P VSS:G
* MP1 1.12, MN1 0.74, MN2 0.74: the library's unit widths
MP1 HI n VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MN1 n HI VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MN2 n n VSS VSS sg13_lv_nmos W=0.74u L=0.13u
.ENDS
