.subckt bias_slave VDD VGF VCP IOUT

* UNITS
* W=80 L=4 each, 1280 um2 an output for a 0.35% sigma of I1 - I2 at gm/ID about 15
XU1 ns VGF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XU2 ns VGF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XU3 ns VGF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XU4 ns VGF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58

* CASCODE
* W=40 L=0.5 at 20 uA, VDSAT about 0.1 V, which leaves room above the replica at ss, -20 C
XC IOUT VCP ns VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

.ends bias_slave
