drc off
gds read build/gds/bias_top.gds
load bias_top
select top cell
port makeall
port VDD use power
port VSS use ground
lef write build/lef/bias_top.lef -hide
quit -noprompt
