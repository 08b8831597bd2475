* OPEN LOOP
* the whole generator with the core's SINK brought out, so a testbench can read the current in RS
* through a 0 V source or open the loop there. The IOUT lines' wire loads to the channels are
* outside the macro, so the testbenches carry them. ENA reaches the start-up alone, and the core's
* switches take ENI and ENAB from its input stage
.subckt bias_open VDD VSS ENA IOUT1 IOUT2 IOUT3 IOUT4 VBP SINK
XCORE VDD VSS ENI ENAB VBN VBP VCP VGM SINK bias_core
XSTART VDD VSS ENA ENAB ENI VBN VBP VCP VGM VGF BYP BYPB bias_startup
XFILTER VDD VSS VGM VGF BYP BYPB bias_filter
XMIRROR VDD VSS VCP VGM VGF IOUT1 IOUT2 IOUT3 IOUT4 bias_mirror
.ends bias_open

* TOP
.subckt bias_top VDD VSS ENA IOUT1 IOUT2 IOUT3 IOUT4
XOPEN VDD VSS ENA IOUT1 IOUT2 IOUT3 IOUT4 VBP VBP bias_open
.ends bias_top
