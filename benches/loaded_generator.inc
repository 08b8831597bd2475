* The whole generator as every bench sees it, included by each deck after its own supply source,
* with ENA held high by a kit inverter whose input is tied to ground
.include generator.inc

XENA 0 0 0 VDRV_SUP VDRV_SUP ENA sky130_fd_sc_hd__inv_1
