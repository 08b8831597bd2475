Start-up from zero on a 1 us supply ramp, ENA commanded high 5 us after the supply is up

.param tramp=1u silicon_rf=0 tena=6.01u
.include startup.inc
