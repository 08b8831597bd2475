Start-up from zero on a 100 us supply ramp

.param tramp=100u silicon_rf=0 tena=0
.include startup.inc
