* The whole generator without its ENA driver: loaded_generator.inc for every bench that holds ENA
* high, the power-down benches for the rest. VDD is the supply pin behind the bench's RSUP. VSINK
* closes the core's loop at SINK and reads the current in RS, and VFBL closes the reference's loop
* from VX to VFB. Each output feeds a channel replica behind a 0 V probe, VR1 to VR4, whose current
* is the output current; T1 to T4 are the replica top nodes and X1 to X4 their middles. IREF feeds
* a chip load behind VIREF, and IDAC1 to IDAC4 stand-in reference diodes behind VID1 to VID4. ENA
* comes from the kit inverter that the including file places between VDRV_SUP and ground, and
* TRIM0 to TRIM5 from six kit inverters here on the same supply, so VDRV reads the drivers' supply
* current apart from the generator's
.include ../cells/bias_top.spice
.include replica_pair.spice
.include dac_diode.spice

XDUT VDD 0 ENA IOUT1 IOUT2 IOUT3 IOUT4 VBP SINK IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IDAC1 IDAC2
+ IDAC3 IDAC4 VX VFB bias_open
VSINK VBP SINK 0
VFBL VX VFB 0
VDRV VDD VDRV_SUP 0

* TRIM
* code 32, the register's reset value. Each inverter input is strapped to the drivers' supply or to
* ground through 1 ohm, with 1 Tohm to the other rail, so a trim search can move the straps with
* alter and the inputs still follow the supply
XTR0 TIN0 0 0 VDRV_SUP VDRV_SUP TRIM0 sky130_fd_sc_hd__inv_1
XTR1 TIN1 0 0 VDRV_SUP VDRV_SUP TRIM1 sky130_fd_sc_hd__inv_1
XTR2 TIN2 0 0 VDRV_SUP VDRV_SUP TRIM2 sky130_fd_sc_hd__inv_1
XTR3 TIN3 0 0 VDRV_SUP VDRV_SUP TRIM3 sky130_fd_sc_hd__inv_1
XTR4 TIN4 0 0 VDRV_SUP VDRV_SUP TRIM4 sky130_fd_sc_hd__inv_1
XTR5 TIN5 0 0 VDRV_SUP VDRV_SUP TRIM5 sky130_fd_sc_hd__inv_1
RTH0 TIN0 VDRV_SUP 1
RTL0 TIN0 0 1t
RTH1 TIN1 VDRV_SUP 1
RTL1 TIN1 0 1t
RTH2 TIN2 VDRV_SUP 1
RTL2 TIN2 0 1t
RTH3 TIN3 VDRV_SUP 1
RTL3 TIN3 0 1t
RTH4 TIN4 VDRV_SUP 1
RTL4 TIN4 0 1t
RTH5 TIN5 VDRV_SUP 1t
RTL5 TIN5 0 1

* REFERENCE LOADS
* IREF runs about 1 mm to its user (200 fF) and into an NMOS diode there, as a chip mirrors it;
* each IDAC runs about 0.1 mm (20 fF) into a stand-in for its DAC reference diode
CWIR IREF 0 200f
VIREF IREF TIREF 0
XIRL TIREF TIREF 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
CWD1 IDAC1 0 20f
CWD2 IDAC2 0 20f
CWD3 IDAC3 0 20f
CWD4 IDAC4 0 20f
VID1 IDAC1 TD1 0
VID2 IDAC2 TD2 0
VID3 IDAC3 TD3 0
VID4 IDAC4 TD4 0
XD1 TD1 0 dac_diode
XD2 TD2 0 dac_diode
XD3 TD3 0 dac_diode
XD4 TD4 0 dac_diode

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
