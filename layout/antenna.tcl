drc off
crashbackups stop
gds read $::env(ANTENNA_GDS)
load $::env(ANTENNA_CELL)
select top cell

# CONNECTIVITY EXTRACTION
# antennacheck needs only the devices and nets of the .ext file and takes its areas from the
# layout, so the parasitic steps are switched off. Resistance and coupling took most of an hour
# on the macro with the reference and change no antenna ratio.
extract do local
extract no all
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
