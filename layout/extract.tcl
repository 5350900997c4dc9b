# EXTRACTION FOR SIMULATION
# Capacitance only, from the flattened cell named by CELL, into CELL.raw.spice. Magic runs in
# build/pex, where it also leaves its .ext files.
# scripts/pex_netlist.py then merges the fingers that Magic writes one by one.
crashbackups stop
drc off
set cell $env(CELL)
gds read ../layout/$cell.gds
load $cell
select top cell
expand
flatten ${cell}_flat
load ${cell}_flat
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice -o $cell.raw.spice
quit -noprompt
