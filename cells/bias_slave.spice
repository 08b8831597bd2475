.subckt bias_slave VDD VSS VGF VCP IOUT

* UNITS
* four pfet_01v8 W=80 L=6, 1920 um2 an output. L = 4 um gave a sigma of 0.35% for I1 - I2 over 300
* samples, L = 6 um gives 0.26%, with 105 mV of VDS to spare at ss, -20 C
* [gmid pfet_01v8 tt L=6, 62.5 nA/um: gm/ID 14.1, VDSAT 0.10 V, VSG 1.12 V; ss -20 C: gm/ID 16, VSG 1.20 V]
XU1 ns VGF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XU2 ns VGF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XU3 ns VGF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XU4 ns VGF VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=6 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* CASCODE
* low VDSAT leaves room above the replica, under 1 V at ss, -20 C
* [gmid pfet_01v8_lvt tt L=0.5, 500 nA/um: gm/ID 13, VDSAT 0.09 V]
XC IOUT VCP ns VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* RIPPLE RETURN
* about 28 fF from ns to ground. The output sits on a grounded replica, so supply ripple appears
* across the cascode, whose gds moves ns by about 5% of it against VDD. The units' 350 fF of drain
* capacitance turns that into output current, which this capacitor draws back out of ns. Count the
* wiring of ns to ground in the 28 fF. Top plate on ns
XCR ns VSS sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6

.ends bias_slave
