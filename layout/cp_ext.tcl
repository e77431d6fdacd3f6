# cp: the netlist of the drawn pump that the pump bench simulates.
#
# Run from the project root after layout/cp.tcl:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cp_ext.tcl
#   python3 layout/merge_parallel.py build/layout/cp_flat.spice build/layout/cp_ext.spice
# Reads build/layout/cp.gds and writes build/layout/cp_flat.spice: Magic's
# flat extraction of the cell, capacitance only (cthresh 0, no resistance),
# as the sign-off's own, one device a drawn device (538). merge_parallel.py
# then joins the mirror arrays' parallel unit cells into m=N devices (133 in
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
