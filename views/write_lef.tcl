# Block abstract from the layout

# read the layout that LEF_GDS names
drc off
gds readonly true
gds read $::env(LEF_GDS)
load bandgap_vco

# write every port as a pin and all other metal as an obstruction
select top cell
lef write $::env(LEF_OUTPUT) -hide
quit -noprompt
