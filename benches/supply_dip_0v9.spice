Supply dip to 0.9 V for 20 us from the running state

.param vlow=0.9
.include dip.inc
