# flat capacitance extraction of the drawn core, with the settings of the
# sign-off match, for the merged netlist that the benches simulate
crashbackups stop
drc off
file mkdir build/pex
cd build/pex
gds read ../layout/vco_core.gds
load vco_core
flatten vco_core_flat
load vco_core_flat
select top cell
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o vco_core.magic.spice
quit -noprompt
