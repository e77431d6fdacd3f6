# cp: the netlist of the drawn pump that the pump bench simulates.
#
# Run from the project root after layout/cp.tcl:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cp_ext.tcl
#   python3 layout/merge_parallel.py build/layout/cp_flat.spice build/layout/cp_ext.spice
# Reads build/layout/cp.gds and writes build/layout/cp_flat.spice: Magic's
# extraction of the cell flattened first (the generators' device cells
# copied into one cell, as the sign-off flattens the GDS before its own
# extraction), capacitance only (cthresh 0, no resistance), one device a
# drawn device. Extracted hierarchically, Magic counts a net's junction
# area once in each subcell it crosses and again in the parent: the output
# node's NMOS junction came out at 7.83 um2 against the 4.64 um2 drawn. merge_parallel.py
# then joins the parallel fingers and unit cells into m=N devices (236 in
# all) with their diffusion areas kept, so the pump bench on the drawn pump
# costs about what it costs on the schematic. Magic's own `ext2spice merge`
# is not used: it keeps the area that Magic lumps on one device of a net
# and multiplies it by N again (sp and sn got 20 and 40 times their drain
# junctions). The extraction reads the written GDS, not the cells the
# generators drew in the drawing session: there the high-resistance poly of
# XRT and XRB is still the generator's ppres type, which Magic does not
# extract as sky130_fd_pr__res_high_po_0p35.

set here [pwd]
if {![file exists build/layout/cp.gds]} { error "build/layout/cp.gds is missing: run layout/cp.tcl first" }
cd build/layout
drc off
gds read cp.gds
if {[cellname list exists cp] eq 0} { error "cp.gds holds no cell cp" }
load cp
select top cell
expand
# flatten into a new cell (top-level labels kept: the ports), then give it
# the block's name, so that the netlist's subcircuit is cp
flatten cp_flat_cell
load cp_flat_cell
cellname delete cp
cellname rename cp_flat_cell cp
load cp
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
ext2spice -o cp_flat.spice
cd $here
quit -noprompt
