.subckt bias_startup VDD VSS ENA ENAB VBN VBP VCP VGM VGF BYP BYPB

* SENSE
* weak pull-up of 0.1 to 0.4 uA over supply, four series devices, since one 20 um pfet_01v8 has no
* valid ss model. The sense holds nsn under 0.1 V against it at every corner. Its gates sit on
* ENAB, so power-down cuts it and XPSN alone sets nsn
XPU1 nsn ENAB npu1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPU2 npu1 ENAB npu2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPU3 npu2 ENAB npu3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPU4 npu3 ENAB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSN nsn VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* INJECTOR
* regular-Vt NMOS, fully off once the sense holds nsn near ground
XIB VBP nsn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIC VCP nsn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MASTER DETECTOR
* a quarter of a master unit at its own length, so its current is a fixed share of the master's
* whatever the corner. The sink is 1.4 M1 units (0.875 uA, 70%), and reads about 5% more than
* that at its higher VDS, so nrm falls once the master carries under about 75% of the core
* current, which a master sink in triode cannot reach
XRM nrm VGM VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=6 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XSM nrm VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=4 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16

* FILTER DETECTOR
* the same quarter unit on VGF against 1.65 M1 units (1.03 uA, 82.5%, about 87% as read), so nrf
* falls once VGF sits about 9 mV above where the master puts VGM. Junction leakage through RF is
* under 0.1 mV; the detector's own offset sets the spread of the window. At 1.6 units the window
* reached 16.0 mV at ff over the samples
XRF nrf VGF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=6 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XSF nrf VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16.5 l=4 nf=2 ad=2.39 as=4.79 pd=17.08 ps=34.16

* HOLD
* ready is nrm and nrf both high. Either one low pulls nhd up at once and closes the bypass; both
* high discharge 0.2 pF by about 60 nA from VBN, near 3 us, five times C over gm of the master
XHPM nhd nrm VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHPF nhd nrf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHNM nhd nrm nhm VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHNF nhm nrf nhs VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHS nhs VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCH nhd VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* POWER-DOWN
* ENAB for the core's switches and the holds below. With ENA low, XPSN keeps the injectors off,
* since a sense node left to leakage rises far enough at ff, 85 C to pull VBP and VCP down
* against the core's switches. XPRM holds the master detector's node low, so the bypass stays
* closed and VGF follows VGM to VDD. VGF itself carries no switch, since leakage into it would
* move every output through RF
XEP ENAB ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEN ENAB ENA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPSN nsn ENAB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPRM nrm ENAB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BYPASS DRIVE
* long first inverter to limit crowbar current while nhd ramps slowly
XDP1 BYPB nhd VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDN1 BYPB nhd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDP2 BYP BYPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN2 BYP BYPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends bias_startup
