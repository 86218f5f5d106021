# ------------------------------------------------------------------------
# extract.tcl   Magic extraction of the drawn Forvel core
# ------------------------------------------------------------------------

crashbackups stop
drc off

# The core is read from the GDS that make layout writes and flattened,
# keeping only the top cell's labels. The subcells' own labels name their
# local pins, which are not the core's nets.
gds read build/gds/forvel_core.gds
load forvel_core
flatten -dotoplabels forvel_core_flat
load forvel_core_flat
select top cell

file mkdir build/pex
cd build/pex

# capacitance only, to every node, without resistance
extract do local
extract do aliases
extract no resistance
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o forvel_core.magic.spice

quit -noprompt
