Supply dip to 0.9 V for 20 us from the running state, ENA low from half-way through the dip

.param ena_dip=1 vlow=0.9
.include dip.inc
