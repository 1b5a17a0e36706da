* Q an inverter of D ten times the kit's widths, tied hard to a rail in every state; mid a node halfway
* between the rails; CLK drives nothing
.subckt rail CLK D Q VDD VSS
X0 Q D VDD VDD sg13_lv_pmos w=11.2u l=0.13u
X1 Q D VSS VSS sg13_lv_nmos w=7.4u l=0.13u
R0 VDD mid 10k
R1 mid VSS 10k
.ends rail
