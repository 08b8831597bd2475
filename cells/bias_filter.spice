.subckt bias_filter VDD VSS VGM VGF BYP BYPB

* RF
* about 2 MOhm of 0.35 um poly in one straight strip. The inner nodes of a string float at dc in
* ngspice's .op and let it reach false solutions of the body expression (1 to 4 of 300 mismatch
* samples with two or four segments, none with one)
XRF VGM VGF VSS sky130_fd_pr__res_xhigh_po w=0.35 l=292

* CF
* eight 30 x 30 um MIM units, 14.4 pF. Bottom plate (c1, metal3) on VDD to keep its substrate load off VGF
XCF1 VGF VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2 VGF VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF3 VGF VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF4 VGF VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF5 VGF VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF6 VGF VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF7 VGF VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF8 VGF VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* BYPASS
* transmission gate. The NMOS side carries VGM near 0.4 V at ss, -20 C, the PMOS side near 1.2 V at ff
XSN VGM BYP VGF VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP VGM BYPB VGF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bias_filter
