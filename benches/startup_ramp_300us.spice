Start-up from zero on a 300 us supply ramp

.param tramp=300u silicon_rf=0 tena=0
.include startup.inc
