* The whole generator without its ENA driver: loaded_generator.inc for every bench that holds ENA
* high, the power-down benches for the rest. VDD is the supply pin behind the bench's RSUP. VSINK
* closes the core's loop at SINK and reads the current in RS. Each output feeds a channel replica
* behind a 0 V probe, VR1 to VR4, whose current is the output current; T1 to T4 are the replica
* top nodes and X1 to X4 their middles. ENA comes from the kit inverter that the including file
* places between VDRV_SUP and ground, so VDRV reads its supply current apart from the generator's
.include ../cells/bias_top.spice
.include replica_pair.spice

XDUT VDD 0 ENA IOUT1 IOUT2 IOUT3 IOUT4 VBP SINK bias_open
VSINK VBP SINK 0
VDRV VDD VDRV_SUP 0

* WIRE LOADS
* IOUT1 to IOUT4 run about 1 mm to the four channels (0.2 fF/um) at the level above the macro
CWO1 IOUT1 0 200f
CWO2 IOUT2 0 200f
CWO3 IOUT3 0 200f
CWO4 IOUT4 0 200f

* the macro's VDD shield on m5 over CF adds 0.53 pF from VGF to VDD (the macro extracted with and
* without it), which the leaves do not carry
CWGF xdut.vgf VDD 530f

VR1 IOUT1 T1 0
VR2 IOUT2 T2 0
VR3 IOUT3 T3 0
VR4 IOUT4 T4 0
XR1 T1 X1 0 replica_pair
XR2 T2 X2 0 replica_pair
XR3 T3 X3 0 replica_pair
XR4 T4 X4 0 replica_pair
