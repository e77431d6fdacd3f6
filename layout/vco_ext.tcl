# vco: the netlist of the drawn oscillator that its benches simulate.
#
# Run from the project root after layout/vco.tcl:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vco_ext.tcl
#   python3 layout/merge_parallel.py build/layout/vco_flat.spice build/layout/vco_ext.spice
# Reads build/layout/vco.gds and writes build/layout/vco_flat.spice: Magic's
# extraction of the cell flattened first (the generators' device cells
# copied into one cell, as the sign-off flattens the GDS before its own
# extraction; a hierarchical extraction counts a net's junction area again
# in each subcell it crosses), capacitance only (cthresh 0, no resistance),
# one device a drawn finger, before any DRC in this session (run after DRC,
# the extraction drops res_high_po). merge_parallel.py then joins parallel
# fingers and unit cells into m=N devices (mult=N beside m=N) with their
# diffusion areas kept. The GDS is read, not the drawing session's cells:
# there the high-resistance poly is still the generator's type, which
# Magic does not extract as sky130_fd_pr__res_high_po_*.

set here [pwd]
if {![file exists build/layout/vco.gds]} { error "build/layout/vco.gds is missing: run layout/vco.tcl first" }
cd build/layout
drc off
gds read vco.gds
if {[cellname list exists vco] eq 0} { error "vco.gds holds no cell vco" }
load vco
select top cell
expand
# flatten into a new cell (top-level labels kept: the ports), then give it
# the block's name, so that the netlist's subcircuit is vco
flatten vco_flat_cell
load vco_flat_cell
cellname delete vco
cellname rename vco_flat_cell vco
load vco
select top cell
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o vco_flat.spice
cd $here
quit -noprompt
