* The level above: the core, the start-up, a mirror with two outputs and the reference
.subckt bias_open VDD VSS IOUT1 IOUT2 VBP IREF TRIM0 TRIM1
XCORE VDD VSS VBN VBP bias_core
XSTART VDD VSS VBN bias_startup
XMIRROR VDD VCP VGM VGF IOUT1 IOUT2 bias_mirror
XIREF VDD VSS ENI ENAB VBN TRIM0 TRIM1 IREF bias_iref
.ends bias_open
