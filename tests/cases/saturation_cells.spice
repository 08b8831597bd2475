* Two judged blocks and one left out, with a resistor and a MIM that are not MOS and a dummy
* whose drain and source share a net, and two power-down switches, one named as in the schematic and
* one renumbered as extraction leaves it
.subckt bias_core VDD VSS VBN VBP
X0 n1 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=4
X1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58
+ as=2.9 ps=20.58 w=10 l=8
X2 n1 VSS VSS sky130_fd_pr__res_high_po_1p41 l=9.15
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4
XPBN VBN ENAB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
X4 VGM ENA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
.ends
.subckt bias_mirror VDD VCP VGM VGF IOUT1 IOUT2
XM1 nm VGM VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8
XO1_1 n1 VGF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8
XO2_1 n2 VGF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8
XC1 IOUT1 VCP n1 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4
XC2 IOUT2 VCP n2 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4
.ends
.subckt bias_startup VDD VSS VBN
XSN nsn VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4
XCH nhd VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
* The reference: two trim groups behind switches on one shared net (the second switch renumbered),
* the base unit behind the enable switch, the output cascode on the shared net and a power-down
* switch
.subckt bias_iref VDD VSS ENI ENAB VBN TRIM0 TRIM1 IREF
XNB_1 nb SUM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XNBS nb ENI nsw VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
XNS0 nt0 TRIM0 nsw VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X7 nsw TRIM1 nt1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XNT0_1 nt0 SUM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XNT1_1 nt1 SUM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XNT1_2 VSS SUM nt1 VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XNOC GP VNB nsw VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
XSS SUM ENAB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends
