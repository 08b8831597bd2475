* The level above: the core, the start-up and a mirror with two outputs
.subckt bias_open VDD VSS IOUT1 IOUT2 VBP
XCORE VDD VSS VBN VBP bias_core
XSTART VDD VSS VBN bias_startup
XMIRROR VDD VCP VGM VGF IOUT1 IOUT2 bias_mirror
.ends bias_open
