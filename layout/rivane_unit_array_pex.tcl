# rivane_unit_array: Magic's capacitance extraction of the drawn array, read back from its GDS as the
# sign-off reads it (`make layout-pex`). Writes build/layout/pex/rivane_unit_array_c.spice: every device and
# every coupling and substrate capacitance, no resistance; tools/array_pex.py joins it with the VSS mesh.
set out [file normalize [file dirname [file normalize [info script]]]/../build/layout]
file mkdir $out/pex
cd $out/pex
gds flatten true
gds read $out/rivane_unit_array.gds
load rivane_unit_array
select top cell
extract do capacitance
extract do coupling
extract no resistance
extract all
ext2spice format ngspice
ext2spice hierarchy off
ext2spice scale off
ext2spice cthresh 0
ext2spice rthresh infinite
ext2spice -o rivane_unit_array_c.spice
quit -noprompt
