* bias_slave
.subckt bias_slave VDD IOUT
.ends
