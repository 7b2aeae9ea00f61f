# Flat capacitance-only extraction of build/layout/$CELL.gds into $CELL.flat.spice.
# The cell is flattened first, because the finger units overlap at their shared
# diffusions.

set cell $env(CELL)
crashbackups stop
drc off
gds read $cell.gds
load $cell
flatten ${cell}_flat
load ${cell}_flat
select top cell

extract do local
extract do capacitance
extract do aliases
extract no resistance
extract all

ext2spice format ngspice
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o $cell.flat.spice
quit -noprompt
