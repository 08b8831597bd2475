* bias_mirror
.subckt bias_mirror VDD IOUT1
.ends
