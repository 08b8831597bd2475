Start-up from zero on a 1 ms supply ramp

.param tramp=1m silicon_rf=0 tena=0
.include startup.inc
