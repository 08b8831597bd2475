Start-up from zero on a 10 us supply ramp

.param tramp=10u silicon_rf=0 tena=0
.include startup.inc
