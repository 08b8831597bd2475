* bias_core, extracted by Magic
.subckt bias_core VDD VSS
.ends
