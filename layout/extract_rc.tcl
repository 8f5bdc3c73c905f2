# wiring resistance of one drawn cell, run by make resistance
# magic -dnull -noconsole -rcfile ... layout/extract_rc.tcl, with RC_CELL, RC_GDS and RC_OUT set

set cell $env(RC_CELL)
set gds [file normalize $env(RC_GDS)]
set out [file normalize $env(RC_OUT)]
file mkdir $out
cd $out

# flattened, so that every wire of the subcells joins one network
gds read $gds
load $cell
flatten ${cell}_flat
load ${cell}_flat
cellname delete $cell
cellname rename ${cell}_flat $cell
select top cell

# devices and capacitance alone
extract style ngspice(si)
extract do resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o ${cell}_c.spice

# the same devices with every wire, contact and via as a resistor network
ext2sim labels on
ext2sim
extresist tolerance 1
extresist all
ext2spice extresist on
ext2spice -o ${cell}_rc.spice
quit -noprompt
