* detff_c_x1's ports with Q tied low through 1k, so Q is never at 1 before a capture
.subckt detff_c_x1 CLK D Q VDD VSS
R0 Q VSS 1k
.ends detff_c_x1
