* Q written from D through a transmission gate while CLK is high, then held by a 1 GOhm keeper to VSS alone
.subckt floating CLK D Q VDD VSS
X0 clkb CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 clkb CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u
X2 Q clkb D VDD sg13_lv_pmos w=0.3u l=0.13u
X3 Q CLK D VSS sg13_lv_nmos w=0.3u l=0.13u
C0 Q VSS 0.1f
R0 Q VSS 1G
.ends floating
