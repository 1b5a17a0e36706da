* DICE latch, drive x1, transparent while G is high
* The state is held by the four nodes X1 to X4 of the dual interlocked storage cell (Calin, Nicolaidis
* and Velazco, "Upset Hardened Memory Design for Submicron CMOS Technology"). The PMOS of node Xi is
* gated by the node before it and the NMOS by the node after it, in the ring X1 X2 X3 X4, so X1 = X3
* and X2 = X4 = not X1 when it holds. While G is high, transmission gates opened by G and its complement
* GB write X1 and X3 from DP, a copy of D, and X2 and X4 from DN, its complement. D drives gates only:
* DN comes from one inverter and DP from two others, through DI, so that the fight on DN while the cell
* flips never reaches DP. The storage devices are narrower than the drivers and the gates, so that the
* write wins at every corner. Q is the inverse of X4 and so follows D; the output inverter touches the
* storage loop with its gate alone.
.SUBCKT dicelat_x1 D G Q VDD VSS
*.PININFO D:I G:I Q:O VDD:P VSS:G
* input inverters: DN and DI from D, DP from DI
MNDN DN D VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MPDN DN D VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MNDI VSS D DI VSS sg13_lv_nmos W=0.74u L=0.13u
MPDI VDD D DI VDD sg13_lv_pmos W=1.12u L=0.13u
MNDP DP DI VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MPDP DP DI VDD VDD sg13_lv_pmos W=1.12u L=0.13u
* enable inverter: GB from G
MNGB GB G VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MPGB GB G VDD VDD sg13_lv_pmos W=1.12u L=0.13u
* storage: node Xi pulled up by MPi, gated by X(i-1), and down by MNi, gated by X(i+1)
MN1 X1 X2 VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP1 X1 X4 VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MN2 VSS X3 X2 VSS sg13_lv_nmos W=0.30u L=0.13u
MP2 VDD X1 X2 VDD sg13_lv_pmos W=0.42u L=0.13u
MN3 X3 X4 VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MP3 X3 X2 VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MN4 VSS X1 X4 VSS sg13_lv_nmos W=0.30u L=0.13u
MP4 VDD X3 X4 VDD sg13_lv_pmos W=0.42u L=0.13u
* access: a transmission gate on each node, NMOS on G and PMOS on GB
MNA1 DP G X1 VSS sg13_lv_nmos W=0.74u L=0.13u
MPA1 DP GB X1 VDD sg13_lv_pmos W=1.12u L=0.13u
MNA2 X2 G DN VSS sg13_lv_nmos W=0.74u L=0.13u
MPA2 X2 GB DN VDD sg13_lv_pmos W=1.12u L=0.13u
MNA3 DP G X3 VSS sg13_lv_nmos W=0.74u L=0.13u
MPA3 DP GB X3 VDD sg13_lv_pmos W=1.12u L=0.13u
MNA4 X4 G DN VSS sg13_lv_nmos W=0.74u L=0.13u
MPA4 X4 GB DN VDD sg13_lv_pmos W=1.12u L=0.13u
* output inverter
MNQ VSS X4 Q VSS sg13_lv_nmos W=0.74u L=0.13u
MPQ VDD X4 Q VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS
