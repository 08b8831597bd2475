* OPEN LOOP
* the whole generator with the core's SINK brought out, so a testbench can read the current in RS
* through a 0 V source or open the loop there
.subckt bias_open VDD VSS ENA IOUT1 IOUT2 IOUT3 IOUT4 VBP SINK
XCORE VDD VSS ENA ENAB VBN VBP VCP VGM SINK bias_core
XSTART VDD VSS ENA ENAB VBN VBP VCP VGM VGF BYP BYPB bias_startup
XFILTER VDD VSS VGM VGF BYP BYPB bias_filter
XMIRROR VDD VSS VCP VGM VGF IOUT1 IOUT2 IOUT3 IOUT4 bias_mirror

* WIRE LOADS
* IOUT1 to IOUT4 run about 1 mm to the four channels (0.2 fF/um) at the level above, which is not
* drawn, so these estimates stay. The drawn blocks' own wiring comes from their extraction
CWO1 IOUT1 VSS 200f
CWO2 IOUT2 VSS 200f
CWO3 IOUT3 VSS 200f
CWO4 IOUT4 VSS 200f
.ends bias_open

* TOP
.subckt bias_top VDD VSS ENA IOUT1 IOUT2 IOUT3 IOUT4
XOPEN VDD VSS ENA IOUT1 IOUT2 IOUT3 IOUT4 VBP VBP bias_open
.ends bias_top
