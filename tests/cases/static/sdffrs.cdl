* mux-scan master-slave flip-flop with active-low asynchronous set SN and reset RN, rising edge of CK
* The mux writes the complement of D (SE low) or SI (SE high) onto MX. The master is transparent while CK is
* low: a transmission gate writes MX onto M1, the NAND of M1 and SN drives M2, and a clocked NAND of M2 and RN
* holds M1 while CK is high. The slave is transparent while CK is high: a transmission gate writes M2 onto S1,
* the NAND of S1 and RN drives S2, a clocked NAND of S2 and SN holds S1 while CK is low, and Q is the
* complement of S2. Each latch takes set in one NAND and reset in the other, so both act in either clock phase.
.SUBCKT sdffrs CK D RN SE SI SN Q VDD VSS
*.PININFO CK:I D:I RN:I SE:I SI:I SN:I Q:O VDD:P VSS:G
* scan enable inverter
MNSE SEB SE VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MPSE SEB SE VDD VDD sg13_lv_pmos W=1.12u L=0.13u
* scan mux: MX is the complement of D while SE is low and of SI while SE is high
MNM1 MX D nm1 VSS sg13_lv_nmos W=0.74u L=0.13u
MNM2 nm1 SEB VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MNM3 MX SI nm2 VSS sg13_lv_nmos W=0.74u L=0.13u
MNM4 nm2 SE VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MPM1 pm1 D VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MPM2 pm1 SEB VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MPM3 MX SI pm1 VDD sg13_lv_pmos W=1.12u L=0.13u
MPM4 MX SE pm1 VDD sg13_lv_pmos W=1.12u L=0.13u
* clock inverters: CKN and CKP from CK
MNC1 CKN CK VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MPC1 CKN CK VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MNC2 CKP CKN VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MPC2 CKP CKN VDD VDD sg13_lv_pmos W=1.12u L=0.13u
* master: transmission gate onto M1, on while CK is low
MNMT MX CKN M1 VSS sg13_lv_nmos W=0.74u L=0.13u
MPMT MX CKP M1 VDD sg13_lv_pmos W=1.12u L=0.13u
* master: M2 is the NAND of M1 and SN
MNM5 M2 M1 nm3 VSS sg13_lv_nmos W=0.74u L=0.13u
MNM6 nm3 SN VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MPM5 M2 M1 VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MPM6 M2 SN VDD VDD sg13_lv_pmos W=1.12u L=0.13u
* master: clocked NAND of M2 and RN onto M1, on while CK is high
MNM7 M1 M2 nm4 VSS sg13_lv_nmos W=0.30u L=0.13u
MNM8 nm4 RN nm5 VSS sg13_lv_nmos W=0.30u L=0.13u
MNM9 nm5 CKP VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MPM7 M1 CKN pm2 VDD sg13_lv_pmos W=0.42u L=0.13u
MPM8 pm2 M2 VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MPM9 pm2 RN VDD VDD sg13_lv_pmos W=0.42u L=0.13u
* slave: transmission gate onto S1, on while CK is high
MNST M2 CKP S1 VSS sg13_lv_nmos W=0.74u L=0.13u
MPST M2 CKN S1 VDD sg13_lv_pmos W=1.12u L=0.13u
* slave: S2 is the NAND of S1 and RN
MNS1 S2 S1 ns1 VSS sg13_lv_nmos W=0.74u L=0.13u
MNS2 ns1 RN VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MPS1 S2 S1 VDD VDD sg13_lv_pmos W=1.12u L=0.13u
MPS2 S2 RN VDD VDD sg13_lv_pmos W=1.12u L=0.13u
* slave: clocked NAND of S2 and SN onto S1, on while CK is low
MNS3 S1 S2 ns2 VSS sg13_lv_nmos W=0.30u L=0.13u
MNS4 ns2 SN ns3 VSS sg13_lv_nmos W=0.30u L=0.13u
MNS5 ns3 CKN VSS VSS sg13_lv_nmos W=0.30u L=0.13u
MPS3 S1 CKP ps1 VDD sg13_lv_pmos W=0.42u L=0.13u
MPS4 ps1 S2 VDD VDD sg13_lv_pmos W=0.42u L=0.13u
MPS5 ps1 SN VDD VDD sg13_lv_pmos W=0.42u L=0.13u
* output inverter
MNQ Q S2 VSS VSS sg13_lv_nmos W=0.74u L=0.13u
MPQ Q S2 VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS
