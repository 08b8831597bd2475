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
# antennacheck prints its violations only in debug mode, and otherwise leaves them as feedback
# alone. The feedback is counted as well, so that a log that shows fewer violations than Magic found
# cannot pass.
feedback clear
antennacheck debug
antennacheck
puts "antenna feedback [feedback count]"
puts "antenna check finished"
quit -noprompt
