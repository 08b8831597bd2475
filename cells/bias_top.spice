* OPEN LOOP
* the whole generator with the core's SINK and the reference's VX and VFB brought out, so a
* testbench can read the current in RS through a 0 V source or open either loop there. The IOUT
* lines' wire loads to the channels are outside the macro, so the testbenches carry them. ENA
* reaches the start-up alone, and the core's and the reference's switches take ENI and ENAB from
* its input stage. IDAC1 to IDAC4 feed the threshold DACs' reference diodes
.subckt bias_open VDD VSS ENA IOUT1 IOUT2 IOUT3 IOUT4 VBP SINK IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ TRIM5 IDAC1 IDAC2 IDAC3 IDAC4 VX VFB
XCORE VDD VSS ENI ENAB VBN VBP VCP VGM SINK bias_core
XSTART VDD VSS ENA ENAB ENI VBN VBP VCP VGM VGF BYP BYPB bias_startup
XFILTER VDD VSS VGM VGF BYP BYPB bias_filter
XMIRROR VDD VSS VCP VGM VGF IOUT1 IOUT2 IOUT3 IOUT4 bias_mirror
XIREF VDD VSS ENI ENAB VBN VBP VCP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IREF IDAC1 IDAC2 IDAC3 IDAC4
+ VX VFB bias_iref
.ends bias_open

* TOP
* TRIM0 to TRIM5 are pins until the register sits in the macro; IDAC1 to IDAC4 wait for the DACs
.subckt bias_top VDD VSS ENA IOUT1 IOUT2 IOUT3 IOUT4 IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
XOPEN VDD VSS ENA IOUT1 IOUT2 IOUT3 IOUT4 VBP VBP IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IDAC1
+ IDAC2 IDAC3 IDAC4 VX VX bias_open
.ends bias_top
