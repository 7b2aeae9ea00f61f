set cell $env(CELL)
crashbackups stop
drc off
gds read $cell.gds
load $cell

# Flattened first, because the finger units overlap at their shared diffusions
flatten ${cell}_flat
load ${cell}_flat
select top cell

# CAPACITANCE ONLY
extract do local
extract do capacitance
extract do aliases
extract no resistance
extract all

# Junction areas are shared out among the fingers on each node (-d). Without it,
# Magic gives a whole node's diffusion to one dummy on top of the fingers' shares,
# which doubled the diffusion on CS.
ext2spice format ngspice
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -d -o $cell.flat.spice
quit -noprompt
