.subckt bias_mirror VDD VSS VCP VGM VGF IOUT1 IOUT2 IOUT3 IOUT4

* MASTER UNITS
* two output units at 5 uA each carry the 10 uA of the master sink. They share one array and one
* n-well tap with the outputs' units, so no rail drop can fall between master and output sources
* [gmid pfet_01v8 tt L=6, 62.5 nA/um: gm/ID 14.1, VDSAT 0.10 V, VSG 1.12 V; ss -20 C: VSG 1.20 V]
XM1 nm VGM VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XM2 nm VGM VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* MASTER CASCODE
* at the output cascode density, diode-connected to VGM
XMC1 VGM VCP nm VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC2 VGM VCP nm VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* OUTPUT UNITS
* four units an output, 1920 um2. L = 4 um gave a sigma of 0.35% for I1 - I2 over 300 samples,
* L = 6 um gives 0.26%, with 105 mV of VDS to spare at ss, -20 C
* [gmid pfet_01v8 tt L=6, 62.5 nA/um: gm/ID 14.1, VDSAT 0.10 V; ss -20 C: gm/ID 16, VSG 1.20 V]
XO1_1 n1 VGF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XO1_2 n1 VGF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XO1_3 n1 VGF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XO1_4 n1 VGF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XO2_1 n2 VGF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XO2_2 n2 VGF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XO2_3 n2 VGF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XO2_4 n2 VGF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XO3_1 n3 VGF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XO3_2 n3 VGF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XO3_3 n3 VGF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XO3_4 n3 VGF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XO4_1 n4 VGF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XO4_2 n4 VGF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XO4_3 n4 VGF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XO4_4 n4 VGF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* OUTPUT CASCODES
* low VDSAT leaves room above the replica, under 1 V at ss, -20 C
* [gmid pfet_01v8_lvt tt L=0.5, 500 nA/um: gm/ID 13, VDSAT 0.09 V]
XC1 IOUT1 VCP n1 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XC2 IOUT2 VCP n2 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XC3 IOUT3 VCP n3 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XC4 IOUT4 VCP n4 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* RIPPLE RETURN
* The outputs sit on the channels' replicas, tied to ground, so supply ripple appears across each
* output cascode, whose gds lets its source n1 to n4 move a few per cent of the ripple against VDD.
* The units' drain junctions and gate overlaps and the array's wiring to VDD and VGF (about 600 fF a
* node) turn that into output current. These caps draw the opposite current out of the node, which
* carries nearly all the ripple against ground. Sized on the extracted array at the corners that
* bound gds over gm (sf, -20 C and fs, 85 C), with the wiring of each node to VSS counted.
* Top plate on the node
XCR1 n1 VSS sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCR2 n2 VSS sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCR3 n3 VSS sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XCR4 n4 VSS sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6

.ends bias_mirror
