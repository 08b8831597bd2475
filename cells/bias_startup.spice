.subckt bias_startup VDD VSS ENA ENAB ENI VBN VBP VCP VGM VGF BYP BYPB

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

* FILTER DETECTOR, LOW SIDE
* a sixteenth of a master unit on VGF against an lvt sink of W = 9.5, L = 8 on VBN, about half an
* M1 unit. Both are drawn at twice the length of the quarter-unit detectors to keep their gate
* area, and so their spread, at a quarter of the current, which holds the supply budget. The node
* sits low until VGF falls about 8 mV below VGM and then rises. XLP and XLN invert it for the
* hold, long so that their crowbar stays small while nrl crosses slowly
XRL nrl VGF VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSL nrl VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=9.5 l=8 ad=2.76 as=2.76 pd=19.58 ps=19.58
XLP nrlb nrl VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLN nrlb nrl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* HOLD
* ready is nrm, nrf and nrlb all high. Any one low pulls nhd up at once and closes the bypass; all
* high discharge 0.2 pF by about 60 nA from VBN, near 3 us, five times C over gm of the master
XHPM nhd nrm VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHPF nhd nrf VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHPL nhd nrlb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHNM nhd nrm nhm VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHNF nhm nrf nhl VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHNL nhl nrlb nhs VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHS nhs VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCH nhd VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ENABLE INPUT
* an inverter whose pull-up gains XTH through XTS while its output is high, so ENA trips it rising
* at 37 to 48% of VDD and falling at 32 to 41% (60 to 170 mV of hysteresis). The rising threshold
* stays under half the supply at every corner, so a slow ENA edge starts the generator no later
* than mid-supply. L = 4 on XTP and XTN keeps the crowbar under 7 uA while ENA crosses slowly.
* Every power-down switch and hold takes ENI or ENAB from this one stage, because switches on
* thresholds of their own fought the injector on slow edges
XTP ntr ENA VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=4 ad=0.37 as=0.37 pd=3.1 ps=3.1
XTH ntr ENA nth VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTS nth ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTN ntr ENA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ENABLES
* ENI rises before ENAB falls, so the core's PMOS switches let go before the injector is freed
XIP ENI ntr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN ENI ntr VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XEP ENAB ENI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEN ENAB ENI VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* POWER-DOWN HOLDS
* With ENA low, XPSN keeps the injectors off, since a sense node left to leakage rises far enough
* at ff, 85 C to pull VBP and VCP down against the core's switches. XPRM holds the master
* detector's node low, so the bypass stays closed and VGF follows VGM to VDD. XPRL keeps the low
* side's node off mid-supply, where XLP and XLN would draw current. VGF itself carries no switch,
* since leakage into it would move every output through RF
XPSN nsn ENAB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPRM nrm ENAB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPRL nrl ENAB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BYPASS DRIVE
* long first inverter to limit crowbar current while nhd ramps slowly
XDP1 BYPB nhd VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDN1 BYPB nhd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDP2 BYP BYPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN2 BYP BYPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends bias_startup
