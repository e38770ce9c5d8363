# ============================================================================
# extract.tcl  capacitance extraction of the drawn driver core
# ============================================================================
# Run from the project root by `make layout`, after tx_drvcore.tcl. The
# extraction is flat, with coupling capacitance and no wire resistance, and
# every finger comes out as a device of its own; layout/lump.py then joins
# the fingers of each drawn device.

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
cd $out
crashbackups stop
drc off

gds read tx_drvcore.gds
load tx_drvcore
select top cell
expand

# flat copy, so that paint over the generated devices extracts as one layer
flatten tx_drvcore_flat
load tx_drvcore_flat
select top cell

extract do local
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o tx_drvcore_fingers.spice
quit -noprompt
