* The level above: two slaves, the core, the master and the start-up
.subckt bias_open VDD VSS IOUT1 IOUT2 VBP
XCORE VDD VSS VBN VBP bias_core
XSTART VDD VSS VBN bias_startup
XMASTER VDD VCP VGM bias_master
XS1 VDD VGF VCP IOUT1 bias_slave
XS2 VDD VGF VCP IOUT2 bias_slave
.ends bias_open
