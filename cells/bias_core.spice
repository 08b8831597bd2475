.subckt bias_core VDD VSS VBN VBP VCP VNC SINK

* PMOS MIRROR
* four pfet_01v8_lvt units W=10 L=8 each side, strong inversion to keep the lvt offset near 0.5% of gm R
* [gmid pfet_01v8_lvt tt L=8, 125 nA/um: gm/ID 8.7, VDSAT 0.18 V, VSG 0.68 V]
XM3_1 n3 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM3_2 n3 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM3_3 n3 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM3_4 n3 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4_1 n4 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4_2 n4 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4_3 n4 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4_4 n4 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascodes at the slave cascode density, so one VCP sets the same VSD under every PMOS
* [gmid pfet_01v8_lvt tt L=0.5, 500 nA/um: gm/ID 13, VDSAT 0.09 V, VSG 0.45 V]
XM3C VBN VCP n3 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4C VBP VCP n4 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* NMOS PAIR
* unit nfet_01v8_lvt W=10 L=4 at the replica NMOS length and density. M1 is eight units, M2 is 32 (K = 4),
* and 320 and 1280 um2 hold the pair offset near 0.35 mV. Weak inversion keeps gm1 RS near ln K
* [gmid nfet_01v8_lvt tt L=4, 62.5 nA/um: gm/ID 22, IC 0.46, VGS 0.43 V; ss -20 C: gm/ID 24, VGS 0.48 V]
XM1_1 n1 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1_2 n1 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1_3 n1 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1_4 n1 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1_5 n1 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1_6 n1 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1_7 n1 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1_8 n1 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_1 n2 VBN nrs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_2 n2 VBN nrs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_3 n2 VBN nrs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_4 n2 VBN nrs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_5 n2 VBN nrs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_6 n2 VBN nrs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_7 n2 VBN nrs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_8 n2 VBN nrs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_9 n2 VBN nrs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_10 n2 VBN nrs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_11 n2 VBN nrs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_12 n2 VBN nrs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_13 n2 VBN nrs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_14 n2 VBN nrs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_15 n2 VBN nrs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_16 n2 VBN nrs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_17 n2 VBN nrs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_18 n2 VBN nrs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_19 n2 VBN nrs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_20 n2 VBN nrs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_21 n2 VBN nrs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_22 n2 VBN nrs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_23 n2 VBN nrs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_24 n2 VBN nrs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_25 n2 VBN nrs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_26 n2 VBN nrs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_27 n2 VBN nrs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_28 n2 VBN nrs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_29 n2 VBN nrs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_30 n2 VBN nrs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_31 n2 VBN nrs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2_32 n2 VBN nrs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* M1C and M2C hold M1, M2 and the master sink at one VDS near 0.15 V. Without M1C the master
* sink read 4 to 6% low against M1, whose drain sat at VGS
* [gmid nfet_01v8_lvt tt L=1, 250 nA/um: gm/ID 22, VGS 0.47 V]
XM1C1 VBN VNC n1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM1C2 VBN VNC n1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2C1 SINK VNC n2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2C2 SINK VNC n2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* RS
* res_high_po W=1.41 in four equal segments for a serpentine with dummies. 9.5 kOhm in all,
* trimmed in length for 20 uA outputs at tt
XRS1 nrs r1 VSS sky130_fd_pr__res_high_po w=1.41 l=9.15
XRS2 r1 r2 VSS sky130_fd_pr__res_high_po w=1.41 l=9.15
XRS3 r2 r3 VSS sky130_fd_pr__res_high_po w=1.41 l=9.15
XRS4 r3 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=9.15

* VCP BRANCH
* narrow lvt diode at 0.625 uA sits 0.2 to 0.3 V above a cascode's VSG, the VSD left for M3, M4 and the units
* [gmid pfet_01v8_lvt tt L=4, 625 nA/um: VSG 0.79 V]
XMCP VCP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN VCP VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* VNC BRANCH
* MNP is one M3 unit (1.25 uA) on VBP, so the injector that pulls VBP down starts this branch too
XMNP VNC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMND VNC VNC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias_core
