* MACRO WITH A CHIP WIRE
* the macro and one chip wire (AGG) drawn round it outside its boundary, for the coupling that
* extraction gives between them
.subckt bias_top_edge VDD VSS ENA IOUT1 IOUT2 IOUT3 IOUT4 IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ AGG
XTOP VDD VSS ENA IOUT1 IOUT2 IOUT3 IOUT4 IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 bias_top
.ends bias_top_edge
