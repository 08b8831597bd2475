Start-up from zero on a 1 us supply ramp

.param tramp=1u silicon_rf=0 tena=0
.include startup.inc
