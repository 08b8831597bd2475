Supply dip to 0.9 V for 20 us from the running state

.param ena_dip=0 vlow=0.9
.include dip.inc
