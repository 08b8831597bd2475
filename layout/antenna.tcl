drc off
crashbackups stop
gds read $::env(ANTENNA_GDS)
load $::env(ANTENNA_CELL)
select top cell

# FULL EXTRACTION
# antennacheck finds nothing after a bare extract all, so every extraction step is switched on
extract do local
extract do capacitance
extract do coupling
extract do adjust
extract do resistance
extract all

# CHECK
antennacheck
puts "antenna check finished"
quit -noprompt
