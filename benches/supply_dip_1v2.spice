Supply dip to 1.2 V for 20 us from the running state

.param ena_dip=0 vlow=1.2
.include dip.inc
