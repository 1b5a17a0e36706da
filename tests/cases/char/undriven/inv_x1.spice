* inv_x1 whose devices drive an inner node, so Y stays low and never switches
.subckt inv_x1 A Y VDD VSS
X0 N A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 N A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
R0 Y VSS 1meg
C0 Y VSS 1f
.ends inv_x1
