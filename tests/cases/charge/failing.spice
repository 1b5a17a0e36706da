* a device of negative width, which the kit's model refuses, so that ngspice aborts the first transient
.subckt failing CLK D Q VDD VSS
X0 Q D VSS VSS sg13_lv_nmos w=-1u l=0.13u
.ends failing
