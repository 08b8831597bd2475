Start-up from zero on a 1 us supply ramp, ENA commanded high half-way up the ramp

.param tramp=1u silicon_rf=0 tena=0.51u
.include startup.inc
