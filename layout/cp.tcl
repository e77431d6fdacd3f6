# cp: layout of the Slorq charge pump (analog/cp.spice, subckt cp) on SKY130
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cp.tcl
# Writes build/layout/cp.mag (the kit generators' device cells beside it),
# build/layout/cp.gds and build/layout/cp_cells.json (every cell of the four
# mirror arrays: name, group label, row, column, centre); prints the bounding
# box and area, and the centroid of every array group, at the end of each
# build. layout/cp_ext.tcl then extracts the netlist the benches simulate.
#
# What the script does. Every transistor finger is a kit generator cell
# (magic::gencell, nf 1), placed finger by finger at the kit's finger pitch
# (l + 0.29 um) so that neighbouring fingers of one device share their source
# or drain. The three MIM capacitors are drawn in place (capm over a metal3
# bottom plate, as the kit's generator draws them; the generator stops at 30
# um a side and the Miller capacitors are 32 x 32 um); the resistors are kit
# generator cells. Placement: regions (below) each hold a stack of rows
# ("strips", one polarity and one body net a strip) and channels ("bands")
# between them; a band is a set of metal2 tracks 0.5 um apart, and a band on
# a strip's source/drain side that carries the strip's body net draws it as a
# two-track rail over a tap (p+ to vss, n+ to the well's net). Wiring is
# made by a per-net track/channel assignment procedure written for this
# block (the engine part below): (1) every gate drop and source/drain of a
# finger goes on metal1 to a track of its band; each band's nets get tracks
# by a left-edge packing, with fixed tracks for the nets named in the design
# part and class rules (the legs' drains never on a track next to a bias
# line, the PFD's lines and the drive's inner nodes never on neighbouring
# tracks, the four switch-drive lines at least four tracks (2 um) apart);
# (2) within each floor-plan column the tracks of one net are joined by
# metal3 columns on a 0.8 um grid (keep-out areas named below); (3) the
# column groups of a net in different floor-plan columns are joined by one
# metal4 trunk each; tracks are lengthened and the packing redone until
# every net is joined (up to eight passes). vdd and vss are fixed metal3
# columns through every rail they cross, with a metal4 strap along the
# bottom (vss) and the top (vdd) edge. Ports are labelled on a metal2 track
# of their net (vdd and vss on a metal3 column) in the top cell.
#
# Floor plan (x from the left, y from the bottom, um; build of the figures
# below):
#   left column, x 0 to 49: LB (bottom), vnh's 12 MOS capacitors (3 rows of
#     4) under the Miller MIM XCCN; LM, the drive (the PFD's four lines
#     enter here, their tracks at x below 20: NAND2/NOR2, skewed inverters,
#     the NMOS push-pull drivers, the PMOS finishers XMDW3/XMDX3 in their own
#     vnh well); LT, vpl's 12 MOS capacitors under the Miller MIM XCCP, then
#     the PMOS bias cells (vbt; 38 unit cells in three rows between dummies).
#   core, x 50 to 140: CNT, the follower's NMOS tail array (4 rows); C, the
#     NMOS main array (4 rows), the steering rows rBn (to dump), rAn (to
#     out), the output band, rAp (to out), rBp (to dump), the PMOS main
#     array (4 rows), the PMOS legs' keepers XMPK0..3 in one row above it;
#     CPT, the PMOS tail array (4 rows). Beside the tail arrays: LX (vph's
#     MOS capacitors) and LY (the rails' regulators, the vph follower, the
#     vnl diode and capacitors, XRN XRP XRH). Right of the steering devices
#     in their rows: the reference cascodes XMPDC/XMNRPC and the replicas
#     XMBP/XMBN (rBp/rBn), the hold switches XMG3 and XMG1 (rAn/rAp). The
#     dump MIM XCD over the PMOS main rows nearest the steering rows.
#   right column, x 141.6 to 172.6: the divider XRT, XRB, each as two
#     series halves of l = 25 (the sign-off joins series resistors), upright
#     at the bottom; R, the follower (NMOS input pair XMA1/XMA2 ABBA, mirror
#     XMB3/XMB4, the PMOS load XMA3/XMA4, the PMOS input pair XMB1/XMB2 ABBA
#     in its own tb well); R2, the NMOS bias cells (vgne), the gate-line
#     switches of both arrays, the bit and control logic, and the vpl
#     regulator's input pair XMP1/XMP2 in its own tp well at the top.
#
# Matching. Each mirror polarity is one array at one pitch (main cells 2.9
# um, tail cells 1.9 um), with a dummy (gate, source and drain on the rail)
# at both ends of every row. NMOS main array (XMND reference R 4 cells,
# XMNRP P 16, legs XMNL0..3 6/12/24/48): the lower half in snake order deals
# every group out as evenly as its count allows, the upper half is the lower
# half turned about the array's centre, so every group is point-symmetric
# and its centroid lies on the array's centre; PMOS main array (XMPD R 16,
# XMPL0..3) likewise; the follower's tail arrays (XMTBN r 4 and XMTA B 6,
# XMTA0..3 a..d; XMTBP r and XMTB, XMTB0..3) likewise. Measured from the
# placement (cell centres, printed by each build): NMOS main array every
# group at (95.000, 35.920), PMOS main array (95.000, 104.340), NMOS tails
# (113.000, 9.890), PMOS tails (113.000, 159.860). The two middle rows of
# the main arrays and the tail rows alternately are shifted by a quarter
# pitch, one each way, so that cells do not stand over one another across a
# shared band. The follower's input pairs are ABBA in one diffusion each.
#
# Shielding. out: one metal2 track in the output band (x 52.5 to 138.1),
# between a vss track and a vdd track that run the band's whole length (x
# 50.3 to 139.7); out has no other wiring (the hold switches on out stand
# in the output rows), and its port label is on that track. The PFD's lines
# are in region LM at x below 20, more than 30 um from out. The drive lines:
# each steering group's gates are one metal1 bar over its pads; the band
# between the two NMOS steering rows carries a vss track between the gdd and
# gdo bars, the band between the PMOS rows a vdd track between guo and gud.
# From each bar's left end (x 50.6, left of the first steering finger at x
# 53.0, so no drive line passes over the output switches' drains) the line
# goes on metal4 to its own metal3 column (gdd 40.0, gdo 42.4, gud 45.6, guo
# 48.0), the metal4 pieces 2.13 um (gdd to gdo) and 2.16 um (guo to gud)
# apart; in LM the four lines' tracks keep at least 2 um between each other.
# No metal3 over the output rows but out's own, the legs' drains and the
# supplies (x 50 to 114); no metal4 over the steering rows but the drive
# lines' ends left of the first finger. The legs'
# drains (sp_k, sn_k): tracks in the bands between the arrays and the
# steering rows, joined by metal3 columns within the core; never on a track
# next to a bias line. The MIMs: no other net's metal3 within 1.2 um, no
# metal4 over them.
#
# Wells and substrate: every strip's source/drain band carries its body
# net's rail over a tap, tied to the rail's metal2 every 3 um or so; wells
# of one net closer than 1.27 um are joined; the own wells (vnh, tb, tp)
# have their own tap rails and keep at least the well spacing (1.27 um)
# from the others.
#
# Area: the bounding box is printed at the end of every build; last build
# 172.60 x 179.53 um = 30,987 um2 (the floor plan's aim was 30,000 um2).

# ====================================================================== engine

proc sn {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc max {a b} { expr {$a > $b ? $a : $b} }
proc min {a b} { expr {$a < $b ? $a : $b} }
proc rect {layer x1 y1 x2 y2} {
    if {$x2 < $x1} { lassign [list $x1 $x2] x2 x1 }
    if {$y2 < $y1} { lassign [list $y1 $y2] y2 y1 }
    box [sn $x1]um [sn $y1]um [sn $x2]um [sn $y2]um
    paint $layer
}

array set MODEL {
    n  sky130_fd_pr__nfet_01v8      nl sky130_fd_pr__nfet_01v8_lvt
    p  sky130_fd_pr__pfet_01v8      pl sky130_fd_pr__pfet_01v8_lvt
}
set TP 0.5      ;# slot pitch of a band (metal2 tracks 0.26 wide)
set CP 0.8      ;# pitch of the metal3 columns and of the metal4 trunks

# Geometry of one generator device (nf 1), relative to its diffusion, for
# pads on the top (topc 1 botc 0); pads on the bottom mirror it.
#   hx   half width of the diffusion      bx    half width of the cell's bbox
#   lo   bbox below the diffusion         hi    bbox above the diffusion
#   p0 p1  the gate pad's metal1, above the diffusion's top edge
#   pw   half width of the pad's metal1   ctr   offset of the cell origin
proc geo {t w l} {
    set hx [expr {$l / 2.0 + 0.29}]
    if {[string match p* $t]} {
        set d [dict create hx $hx bx [expr {$hx + 0.18}] lo 0.31 hi 0.5 \
                   p0 0.205 p1 0.435 ctr 0.18]
    } else {
        set d [dict create hx $hx bx $hx lo 0.13 hi 0.44 p0 0.16 p1 0.39 ctr 0.155]
    }
    dict set d pw [expr {$l >= 0.33 ? $l / 2.0 - 0.02 : 0.145}]
    dict set d pitch [expr {$l + 0.29}]
    return $d
}

# ---------------------------------------------------------------- design data
# Regions: a stack of items (bands and strips) from the bottom up, at x0..x1.
# A strip holds groups: each group one continuous diffusion of nf fingers of
# one model, each finger its own generator cell, at the kit's finger pitch
# (l + 0.29), so that neighbouring fingers share a source or drain.
set REGIONS {}
proc region {name x0 x1} {
    global REG REGIONS
    lappend REGIONS $name
    set REG($name,x0) $x0
    set REG($name,x1) $x1
    set REG($name,items) {}
    set REG($name,y0) 0.0
}
set ITEMS {}
# band: kind D (source/drain side; rail = the body net of its strips, drawn as
# a tap under a metal2 rail) or G (gates). fixed: {net slot ?x1 x2?}.
proc band {reg name kind {rail ""} {fixed {}} {minslots 0} {extra 0}} {
    global REG IT ITEMS
    lappend REG($reg,items) $name
    lappend ITEMS $name
    set IT($name,type) band
    set IT($name,reg) $reg
    set IT($name,kind) $kind
    set IT($name,rail) $rail
    set IT($name,fixed) $fixed
    set IT($name,min) $minslots
    set IT($name,extra) $extra
    set IT($name,terms) {}
    set IT($name,split) {}
    set IT($name,x0) $REG($reg,x0)
    set IT($name,x1) $REG($reg,x1)
}
# strip: pads top or bot; pol n or p; body: vss or the well's net
proc strip {reg name pads pol {body ""}} {
    global REG IT ITEMS
    if {$body eq ""} { set body [expr {$pol eq "n" ? "vss" : "vdd"}] }
    lappend REG($reg,items) $name
    lappend ITEMS $name
    set IT($name,type) strip
    set IT($name,reg) $reg
    set IT($name,pads) $pads
    set IT($name,pol) $pol
    set IT($name,body) $body
    set IT($name,groups) {}
    set IT($name,gap) 0.0
}
proc spacer {reg name h} {
    global REG IT ITEMS
    lappend REG($reg,items) $name
    lappend ITEMS $name
    set IT($name,type) spacer
    set IT($name,reg) $reg
    set IT($name,h) $h
}
# group: strip, model key, finger w and l, x of the first finger's centre,
# gates (one net a finger), sds (nf+1 nets, left to right), names (a finger),
# options: ties {{strip finger} ...} (a source/drain strip joined to a
# finger's pad), drops {finger ...} (where the gate goes to its band; default
# the middle finger of each run of one gate), nodrop 1 (gates not taken to the
# band: a bar of its own), kind (a tag for the cell map), row/col (array
# position).
set GROUPS {}
proc group {strip t w l x0 gates sds names args} {
    global GR GROUPS IT
    set g [llength $GROUPS]
    lappend GROUPS $g
    if {[llength $sds] != [llength $gates] + 1} { error "group [lindex $names 0]: [llength $gates] fingers, [llength $sds] source/drain nets" }
    set GR($g) [dict create strip $strip t $t w $w l $l x0 $x0 gates $gates sds $sds \
                    names $names ties {} drops {} nodrop 0 tienoband 0 kind "" row "" col "" flip 0]
    foreach {k v} $args { dict set GR($g) $k $v }
    lappend IT($strip,groups) $g
    return $g
}
proc gget {g k} { global GR; return [dict get $GR($g) $k] }
proc gnf {g} { return [llength [gget $g gates]] }
proc gpitch {g} { return [expr {[gget $g l] + 0.29}] }
# x extent of a group's diffusion
proc gext {g} {
    set d [geo [gget $g t] [gget $g w] [gget $g l]]
    set x0 [gget $g x0]
    set xn [expr {$x0 + ([gnf $g] - 1) * [gpitch $g]}]
    return [list [expr {$x0 - [dict get $d hx]}] [expr {$xn + [dict get $d hx]}]]
}
# width of a group of nf fingers of length l
proc gwidth {nf l} { return [expr {($nf - 1) * ($l + 0.29) + $l + 0.58}] }

# ---------------------------------------------------------------- placement in y
# Each strip's height: the tallest group's cell, pads included. Groups are
# aligned on their source/drain side (the diffusion edge that faces the
# strip's source/drain band).
proc strip_dims {s} {
    global IT
    set lo 0.0; set hi 0.0; set wmax 0.0
    foreach g $IT($s,groups) {
        set d [geo [gget $g t] [gget $g w] [gget $g l]]
        set lo [max $lo [dict get $d lo]]
        set hi [max $hi [expr {[gget $g w] + [dict get $d hi]}]]
    }
    if {$IT($s,groups) eq ""} { error "strip $s is empty" }
    set IT($s,m) $lo            ;# source/drain-side margin
    set IT($s,h) [expr {$lo + $hi + $IT($s,gap)}]
}
proc band_height {b} {
    global IT TP
    set n [llength $IT($b,slots)]
    if {$n == 0} { return [expr {0.6 + $IT($b,extra)}] }
    return [expr {($n - 1) * $TP + 0.8 + $IT($b,extra)}]
}
# a region's height, its items stacked
proc region_height {r} {
    global REG IT
    set h 0.0
    foreach it $REG($r,items) {
        switch $IT($it,type) {
            band { set h [expr {$h + [band_height $it]}] }
            strip { set h [expr {$h + $IT($it,h)}] }
            spacer { set h [expr {$h + $IT($it,h)}] }
        }
    }
    return $h
}
proc place_y {} {
    global REGIONS REG IT
    foreach r $REGIONS {
        set y $REG($r,y0)
        foreach it $REG($r,items) {
            set IT($it,y0) $y
            switch $IT($it,type) {
                band { set h [band_height $it] }
                strip { set h $IT($it,h) }
                spacer { set h $IT($it,h) }
            }
            set IT($it,y1) [expr {$y + $h}]
            set y $IT($it,y1)
        }
        set REG($r,y1) $y
    }
    # slot centres
    foreach it [array names IT *,type] {
        set b [lindex [split $it ,] 0]
        if {$IT($it) ne "band"} continue
        set IT($b,ys) {}
        set i 0
        foreach s $IT($b,slots) {
            lappend IT($b,ys) [expr {$IT($b,y0) + 0.4 + $i * 0.5}]
            incr i
        }
    }
}
# neighbours of a strip in its region's stack
proc neighbours {s} {
    global IT REG
    set items $REG($IT($s,reg),items)
    set i [lsearch -exact $items $s]
    set below [expr {$i > 0 ? [lindex $items [expr {$i - 1}]] : ""}]
    set above [lindex $items [expr {$i + 1}]]
    return [list $below $above]
}
proc sd_band {s} {
    global IT
    lassign [neighbours $s] below above
    if {$IT($s,pads) eq "top"} { set b $below } else { set b $above }
    if {$b eq "" || $IT($b,type) ne "band"} { error "strip $s has no band on its source/drain side" }
    return $b
}
proc pad_band {s} {
    global IT
    lassign [neighbours $s] below above
    if {$IT($s,pads) eq "top"} { set b $above } else { set b $below }
    if {$b eq "" || $IT($b,type) ne "band"} { return "" }
    return $b
}

# ---------------------------------------------------------------- terminals
# A terminal: a finger's gate (its run's drop) or a source/drain strip, to be
# taken on metal1 to a track of its band: {net x kind group index}.
proc gate_runs {g} {
    set gates [gget $g gates]
    set runs {}
    set i 0
    set n [llength $gates]
    while {$i < $n} {
        set j $i
        while {$j + 1 < $n && [lindex $gates [expr {$j + 1}]] eq [lindex $gates $i]} { incr j }
        lappend runs [list $i $j [lindex $gates $i]]
        set i [expr {$j + 1}]
    }
    return $runs
}
proc collect_terms {} {
    global GROUPS IT
    foreach it [array names IT *,type] {
        set b [lindex [split $it ,] 0]
        if {$IT($it) eq "band"} { set IT($b,terms) {}; set IT($b,rterms) {} }
    }
    foreach g $GROUPS {
        set s [gget $g strip]
        set sb [sd_band $s]
        set pb [pad_band $s]
        set x0 [gget $g x0]
        set p [gpitch $g]
        set tied {}
        foreach t [gget $g ties] { lappend tied [lindex $t 0] }
        set j 0
        foreach net [gget $g sds] {
            set x [expr {$x0 + ($j - 0.5) * $p}]
            if {[lsearch -exact $tied $j] >= 0 && $net ne $IT($s,body) && [gget $g tienoband]} {
                # joined to its pad: reaches its net through the gate
            } elseif {$net eq $IT($s,body) && $IT($sb,rail) eq $net} {
                lappend IT($sb,rterms) [list $net $x sd $g $j]
            } else {
                lappend IT($sb,terms) [list $net $x sd $g $j]
            }
            incr j
        }
        if {[gget $g nodrop]} continue
        foreach run [gate_runs $g] {
            lassign $run i0 i1 net
            set drops {}
            foreach d [gget $g drops] { if {$d >= $i0 && $d <= $i1} { lappend drops $d } }
            if {$drops eq ""} { set drops [expr {($i0 + $i1) / 2}] }
            if {$pb eq ""} { error "group [lindex [gget $g names] 0]: no band on its pad side" }
            foreach i $drops {
                lappend IT($pb,terms) [list $net [expr {$x0 + $i * $p}] gate $g $i]
            }
        }
    }
}

# ---------------------------------------------------------------- slot packing
# Nets of one band get slots: fixed ones first, then the rest by the left-edge
# rule. A slot holds segments of several nets 0.3 um apart. Class rules keep
# nets apart: pairs in APART are never in neighbouring slots where their
# segments overlap (with 1 um of margin), and drive nets keep 4 slots (2 um)
# between each other.
set APART {}
set DRIVE {}
set EXTEND {}      ;# {band net x}: extra reach asked for by the router
proc net_class {n} {
    global CLASS
    if {[info exists CLASS($n)]} { return $CLASS($n) }
    return ""
}
proc conflicts {c1 c2} {
    global APART
    foreach pr $APART {
        lassign $pr a b
        if {($a eq $c1 && $b eq $c2) || ($a eq $c2 && $b eq $c1)} { return 1 }
    }
    return 0
}
proc slot_free {occ x1 x2 net} {
    foreach seg $occ {
        lassign $seg a b n
        if {$n eq $net} continue
        if {$x1 < $b + 0.3 && $x2 > $a - 0.3} { return 0 }
    }
    return 1
}
# A terminal's side: lo (from the strip below the band) or hi (from above).
# Nets in the band's split list get a track on each side: net@lo, net@hi.
# Vertical rule: where a terminal from below and one from above (of other
# nets) lie within 0.45 um in x, the lower one's track lies below the upper
# one's, so that their metal1 never overlap; a rail (two slots) is reached
# from below on its lower half and from above on its upper half.
proc term_side {b g} {
    global IT
    set s [gget $g strip]
    lassign [neighbours $s] below above
    if {$below eq $b} { return hi }
    return lo
}
proc bnet {b net side} {
    global IT
    if {[lsearch -exact $IT($b,split) $net] >= 0} { return "$net@$side" }
    return $net
}
proc realnet {n} { return [lindex [split $n @] 0] }
proc pack_band {b} {
    global IT
    # a rail at "auto": the lowest slot at which the band packs with the
    # fewest slots
    set fx $IT($b,fixed)
    set i [lsearch -index 0 -exact $fx $IT($b,rail)]
    if {$IT($b,rail) ne "" && $i >= 0 && [lindex $fx $i 1] eq "auto"} {
        set best ""; set bestn 1e9; set lasterr ""
        for {set k 0} {$k < 40} {incr k} {
            set IT($b,fixed) [lreplace $fx $i $i [lreplace [lindex $fx $i] 1 1 $k]]
            if {[catch {pack_band0 $b} err]} { set lasterr $err; continue }
            set n [llength $IT($b,slots)]
            if {$n < $bestn} { set bestn $n; set best $k }
        }
        if {$best eq ""} { set IT($b,fixed) $fx; error "band $b: $lasterr" }
        set IT($b,fixed) [lreplace $fx $i $i [lreplace [lindex $fx $i] 1 1 $best]]
        pack_band0 $b
        set IT($b,fixed) $fx
        return
    }
    pack_band0 $b
}
proc pack_band0 {b} {
    global IT
    set split0 $IT($b,split)
    for {set try 0} {$try < 2} {incr try} {
        if {![catch {pack_band1 $b} err]} return
        if {![string match "*cross each other*" $err] && ![string match "*no slot for*" $err] && ![string match "*must lie below*" $err]} { error $err }
        # split every net of the band that is reached from both sides
        set both {}
        array unset sides
        foreach t $IT($b,terms) {
            lassign $t net x kind g
            lappend sides($net) [term_side $b $g]
        }
        foreach net [array names sides] {
            if {[llength [lsort -unique $sides($net)]] == 2 && [lsearch -exact $IT($b,split) $net] < 0} { lappend both $net }
        }
        if {$both eq ""} { set IT($b,split) $split0; error $err }
        set IT($b,split) [concat $IT($b,split) $both]
    }
    set IT($b,split) $split0
    error "band $b: no packing"
}
proc pack_band1 {b} {
    global IT EXTEND DRIVE
    array set lo {}; array set hi {}
    set T {}
    foreach t $IT($b,terms) {
        lassign $t net x kind g
        set side [term_side $b $g]
        set bn [bnet $b $net $side]
        lappend T [list $bn $x $side]
        if {![info exists lo($bn)]} { set lo($bn) $x; set hi($bn) $x }
        set lo($bn) [min $lo($bn) $x]
        set hi($bn) [max $hi($bn) $x]
    }
    set RT {}
    foreach t $IT($b,rterms) {
        lassign $t net x kind g
        lappend RT [list $x [term_side $b $g]]
    }
    foreach e $EXTEND {
        lassign $e eb bn x
        if {$eb ne $b} continue
        set x [max [expr {$IT($b,x0) + 0.6}] [min [expr {$IT($b,x1) - 0.6}] $x]]
        if {![info exists lo($bn)]} { set lo($bn) $x; set hi($bn) $x }
        set lo($bn) [min $lo($bn) $x]
        set hi($bn) [max $hi($bn) $x]
    }
    # constraints: below(a) = nets that must lie below a
    array set below {}
    array set above {}
    set rail $IT($b,rail)
    foreach t1 $T {
        lassign $t1 n1 x1 s1
        if {$s1 ne "lo"} continue
        foreach t2 $T {
            lassign $t2 n2 x2 s2
            if {$s2 ne "hi" || $n1 eq $n2} continue
            if {abs($x1 - $x2) < 0.45} {
                if {[lsearch -exact [array get below $n2] $n1] < 0} { lappend below($n2) $n1 }
                lappend above($n1) $n2
            }
        }
        foreach r $RT {
            lassign $r x2 s2
            if {$s2 eq "hi" && abs($x1 - $x2) < 0.45 && $n1 ne $rail} { lappend above($n1) "@railhi" }
        }
    }
    foreach t2 $T {
        lassign $t2 n2 x2 s2
        if {$s2 ne "hi" || $n2 eq $rail} continue
        foreach r $RT {
            lassign $r x1 s1
            if {$s1 eq "lo" && abs($x1 - $x2) < 0.45} { lappend below($n2) "@raillo" }
        }
    }
    set slots {}
    for {set i 0} {$i < max($IT($b,min), 1)} {incr i} { lappend slots {} }
    array set SL {}
    set railk ""
    foreach f $IT($b,fixed) {
        set net [lindex $f 0]; set k [lindex $f 1]
        while {[llength $slots] <= $k + 1} { lappend slots {} }
        if {[llength $f] >= 4} {
            set a [lindex $f 2]; set z [lindex $f 3]
        } elseif {[info exists lo($net)]} {
            set a [expr {$lo($net) - 0.18}]; set z [expr {$hi($net) + 0.18}]
        } else {
            set a [expr {$IT($b,x0) + 0.3}]; set z [expr {$IT($b,x1) - 0.3}]
        }
        if {[info exists lo($net)]} {
            set a [min $a [expr {$lo($net) - 0.18}]]
            set z [max $z [expr {$hi($net) + 0.18}]]
        }
        if {$net eq $rail} {
            foreach r $RT { set a [min $a [expr {[lindex $r 0] - 0.3}]]; set z [max $z [expr {[lindex $r 0] + 0.3}]] }
        }
        if {![slot_free [lindex $slots $k] $a $z $net]} { error "band $b: fixed $net at slot $k overlaps" }
        lset slots $k [concat [lindex $slots $k] [list [list $a $z $net]]]
        set SL($net) $k
        if {$net eq $rail} {
            set railk $k
            lset slots [expr {$k + 1}] [concat [lindex $slots [expr {$k + 1}]] [list [list $a $z -]]]
        }
    }
    if {$rail ne "" && $railk eq ""} { error "band $b: rail $rail has no slot" }
    set SL(@raillo) [expr {$railk eq "" ? -1 : $railk}]
    set SL(@railhi) [expr {$railk eq "" ? -1 : $railk + 1}]
    # the rest: in an order that places every net after those below it
    set rest {}
    foreach net [array names lo] { if {![info exists SL($net)]} { lappend rest $net } }
    while {[llength $rest] > 0} {
        set ready {}
        foreach net $rest {
            set ok 1
            if {[info exists below($net)]} {
                foreach m $below($net) { if {![info exists SL($m)]} { set ok 0 } }
            }
            if {$ok} { lappend ready [list $net $lo($net)] }
        }
        if {$ready eq ""} { error "band $b: the nets $rest cross each other (split one of them)" }
        set net [lindex [lsort -real -index 1 $ready] 0 0]
        set a [expr {$lo($net) - 0.18}]; set z [expr {$hi($net) + 0.18}]
        set kmin 0
        if {[info exists below($net)]} { foreach m $below($net) { set kmin [max $kmin [expr {$SL($m) + 1}]] } }
        set kmax 1000
        if {[info exists above($net)]} {
            foreach m $above($net) { if {[info exists SL($m)]} { set kmax [min $kmax [expr {$SL($m) - 1}]] } }
        }
        set k $kmin
        while 1 {
            if {$k > $kmax} { error "band $b: no slot for $net between $kmin and $kmax" }
            while {[llength $slots] <= $k} { lappend slots {} }
            set ok [slot_free [lindex $slots $k] $a $z $net]
            if {$ok} {
                set c [net_class [realnet $net]]
                foreach dk {-4 -3 -2 -1 1 2 3 4} {
                    set kk [expr {$k + $dk}]
                    if {$kk < 0 || $kk >= [llength $slots]} continue
                    foreach seg [lindex $slots $kk] {
                        lassign $seg sa sz sn
                        if {[realnet $sn] eq [realnet $net] || $sn eq "-"} continue
                        if {!($a < $sz + 1.0 && $z > $sa - 1.0)} continue
                        set c2 [net_class [realnet $sn]]
                        if {abs($dk) == 1 && [conflicts $c $c2]} { set ok 0 }
                        if {[lsearch -exact $DRIVE [realnet $net]] >= 0 && [lsearch -exact $DRIVE [realnet $sn]] >= 0} { set ok 0 }
                    }
                }
            }
            if {$ok} break
            incr k
        }
        lset slots $k [concat [lindex $slots $k] [list [list $a $z $net]]]
        set SL($net) $k
        set rest [lsearch -all -inline -not -exact $rest $net]
    }
    # check the rule for the fixed nets too
    foreach n [array names below] {
        foreach m $below($n) {
            if {$SL($m) >= $SL($n)} { error "band $b: $m (slot $SL($m)) must lie below $n (slot $SL($n))" }
        }
    }
    set IT($b,slots) $slots
}
proc slot_of {b net {x ""}} {
    global IT
    set k 0
    foreach s $IT($b,slots) {
        foreach seg $s {
            lassign $seg a z n
            if {$n ne $net} continue
            if {$x eq "" || ($x >= $a - 1e-6 && $x <= $z + 1e-6)} { return $k }
        }
        incr k
    }
    error "band $b: net $net has no slot at $x"
}

# ---------------------------------------------------------------- router
# Pieces: metal2 segments of one net (band slots, and SPECIAL ones drawn by
# the design part). Each net's pieces in one region are joined by one metal3
# column; the columns of a net's regions by one metal4 trunk.
set SPECIAL {}     ;# {net region y a z ext}: ext 1 if it may be lengthened
set KEEPOUT {}     ;# {layer x1 y1 x2 y2 nets}: layer m3 or m4, nets allowed
set HINT_X {}      ;# {net region x}: preferred column
set HINT_Y {}      ;# {net y}: preferred trunk height
set COLNEAR {}     ;# nets whose columns keep two columns free on each side
# routing columns: the regions that lie over one another in one floor-plan
# column share their metal3
set FP {}          ;# {region fp} ...
proc fp_of {reg} {
    global FP
    foreach {r f} $FP { if {$r eq $reg} { return $f } }
    return $reg
}
proc all_pieces {} {
    global IT ITEMS SPECIAL
    set P {}
    foreach b $ITEMS {
        if {$IT($b,type) ne "band"} continue
        set k 0
        foreach s $IT($b,slots) {
            foreach seg $s {
                lassign $seg a z net
                if {$net eq "-"} continue
                lappend P [list [realnet $net] [fp_of $IT($b,reg)] [lindex $IT($b,ys) $k] $a $z $b $k $net]
            }
            incr k
        }
    }
    foreach s $SPECIAL {
        lassign $s net reg y a z ext
        lappend P [list $net [fp_of $reg] $y $a $z special $ext $net]
    }
    return $P
}
proc m3_free {x ya yb net} {
    global OCC3 KEEPOUT CP COLNEAR
    set k [expr {int(round($x / $CP))}]
    set near [expr {[lsearch -exact $COLNEAR $net] >= 0}]
    foreach kk [list [expr {$k-2}] [expr {$k-1}] $k [expr {$k+1}] [expr {$k+2}]] {
        if {![info exists OCC3($kk)]} continue
        foreach o $OCC3($kk) {
            lassign $o a b n
            if {$n eq $net} continue
            # the same column: any other net; the two on each side: two nets
            # that are kept apart
            if {$kk != $k && !($near && [lsearch -exact $COLNEAR $n] >= 0)} continue
            if {$ya < $b + 0.8 && $yb > $a - 0.8} { return 0 }
        }
    }
    foreach ko $KEEPOUT {
        lassign $ko lay x1 y1 x2 y2 nets
        if {$lay ne "m3"} continue
        if {[lsearch -exact $nets $net] >= 0} continue
        if {$x + 0.3 > $x1 && $x - 0.3 < $x2 && $yb + 0.3 > $y1 && $ya - 0.3 < $y2} { return 0 }
    }
    return 1
}
proc m4_free {y xa xb net} {
    global OCC4 KEEPOUT CP
    set j [expr {int(round($y / $CP))}]
    if {[info exists OCC4($j)]} {
        foreach o $OCC4($j) {
            lassign $o a b n
            if {$n eq $net} continue
            if {$xa < $b + 0.8 && $xb > $a - 0.8} { return 0 }
        }
    }
    foreach ko $KEEPOUT {
        lassign $ko lay x1 y1 x2 y2 nets
        if {$lay ne "m4"} continue
        if {[lsearch -exact $nets $net] >= 0} continue
        if {$y + 0.35 > $y1 && $y - 0.35 < $y2 && $xb + 0.35 > $x1 && $xa - 0.35 < $x2} { return 0 }
    }
    return 1
}
# a piece lengthened to reach x: free on its slot?
proc piece_reach {pc x} {
    global IT
    lassign $pc net reg y a z b k bn
    if {$x >= $a + 0.2 && $x <= $z - 0.2} { return 1 }
    if {$b eq "special"} { return 0 }
    if {$x < $IT($b,x0) + 0.3 || $x > $IT($b,x1) - 0.3} { return 0 }
    set na [min $a [expr {$x - 0.25}]]
    set nz [max $z [expr {$x + 0.25}]]
    return [slot_free [lindex $IT($b,slots) $k] $na $nz $bn]
}
proc piece_grow {pc x} {
    global IT
    lassign $pc n reg y a z b k net
    if {$b eq "special"} return
    set na [min $a [expr {$x - 0.25}]]
    set nz [max $z [expr {$x + 0.25}]]
    set s [lindex $IT($b,slots) $k]
    set i 0
    foreach seg $s {
        lassign $seg sa sz sn
        if {$sn eq $net && abs($sa - $a) < 1e-9 && abs($sz - $z) < 1e-9} {
            lset s $i [list $na $nz $net]
            break
        }
        incr i
    }
    lset IT($b,slots) $k $s
}
# reach of a piece: the x range its track covers, or may be lengthened to
proc reach {pc} {
    global IT REG
    lassign $pc net reg y a z b k bn
    if {$b eq "special"} { return [list [expr {$a + 0.2}] [expr {$z - 0.2}]] }
    return [list [expr {$IT($b,x0) + 0.5}] [expr {$IT($b,x1) - 0.5}]]
}
proc pref_x {net reg} {
    global HINT_X
    foreach h $HINT_X { if {[lindex $h 0] eq $net && [lindex $h 1] eq $reg} { return [lindex $h 2] } }
    return ""
}
# cheapest column joining piece u to piece t (or to the column tc {x ya yb})
proc join_cost {net reg u t} {
    global CP REG FPX
    lassign [reach $u] ua uz
    lassign [reach $t] ta tz
    if {[info exists FPX($reg)]} { lassign $FPX($reg) rx0 rx1 } else { set rx0 $REG($reg,x0); set rx1 $REG($reg,x1) }
    set lo [max [max $ua $ta] [expr {$rx0 + 0.6}]]
    set hi [min [min $uz $tz] [expr {$rx1 - 0.6}]]
    if {$lo > $hi} { return "" }
    set yu [lindex $u 2]; set yt [lindex $t 2]
    set ya [min $yu $yt]; set yb [max $yu $yt]
    set pref [pref_x $net $reg]
    set k0 [expr {int(ceil($lo / $CP))}]
    set k1 [expr {int(floor($hi / $CP))}]
    set cands {}
    for {set k $k0} {$k <= $k1} {incr k} {
        set x [expr {$k * $CP}]
        set c 0.0
        foreach pc [list $u $t] {
            lassign $pc n r y a z
            if {$x < $a + 0.2} { set c [expr {$c + ($a + 0.2 - $x)}] }
            if {$x > $z - 0.2} { set c [expr {$c + ($x - $z + 0.2)}] }
        }
        if {$pref ne ""} { set c [expr {$c + 0.3 * abs($x - $pref)}] }
        lappend cands [list $x $c]
    }
    foreach c [lsort -real -index 1 $cands] {
        lassign $c x cost
        if {![m3_free $x $ya $yb $net]} continue
        if {![piece_reach $u $x] || ![piece_reach $t $x]} continue
        return [list $x [expr {$cost + ($yb - $ya)}]]
    }
    return ""
}
proc route_all {} {
    global OCC3 OCC4 COLS TRUNKS NETORDER HINT_Y CP EXTEND IT YMAX POWERNETS
    set COLS {}; set TRUNKS {}
    array unset OCC4
    set P [all_pieces]
    array unset PN
    foreach pc $P { lappend PN([lindex $pc 0]) $pc }
    set order {}
    foreach n $NETORDER { if {[info exists PN($n)]} { lappend order $n } }
    set rest {}
    foreach n [array names PN] {
        if {[lsearch -exact $order $n] >= 0} continue
        set ys [lsort -real [lmap pc $PN($n) {lindex $pc 2}]]
        lappend rest [list $n [expr {[lindex $ys end] - [lindex $ys 0]}]]
    }
    # the nets of one routing column first, shortest first; then those that
    # need a trunk, shortest first
    set loc {}; set far {}
    foreach r $rest {
        set n [lindex $r 0]
        set regs [lsort -unique [lmap pc $PN($n) {lindex $pc 1}]]
        if {[llength $regs] == 1} { lappend loc $r } else { lappend far $r }
    }
    foreach r [lsort -real -index 1 $loc] { lappend order [lindex $r 0] }
    foreach r [lsort -real -index 1 $far] { lappend order [lindex $r 0] }
    set fails {}
    foreach net $order {
        if {[lsearch -exact $POWERNETS $net] >= 0} continue
        array unset PR
        foreach pc $PN($net) { lappend PR([lindex $pc 1]) $pc }
        set regs [array names PR]
        if {[llength $PN($net)] == 1} continue
        # within each routing column: trees of columns; a piece that joins no
        # tree starts one of its own
        set CLUSTERS {}
        foreach reg $regs {
            set todo $PR($reg)
            while {[llength $todo] > 0} {
                set start [lindex $todo 0]
                foreach pc $todo { if {[lindex $pc 5] eq "special"} { set start $pc; break } }
                set tree [list $start]
                set todo [lsearch -all -inline -not -exact $todo $start]
                while {[llength $todo] > 0} {
                    set best ""
                    foreach u $todo {
                        foreach t $tree {
                            set jc [join_cost $net $reg $u $t]
                            if {$jc eq ""} continue
                            if {$best eq "" || [lindex $jc 1] < [lindex $best 3]} { set best [list $u $t [lindex $jc 0] [lindex $jc 1]] }
                        }
                    }
                    if {$best eq ""} {
                        # the pieces left: lengthen toward the nearest of the tree (next pass)
                        foreach u $todo {
                            set tn ""; set dy 1e9
                            foreach t $tree { if {abs([lindex $t 2] - [lindex $u 2]) < $dy} { set dy [expr {abs([lindex $t 2] - [lindex $u 2])}]; set tn $t } }
                            lassign $u n r y ua uz ub
                            lassign $tn n r y ta tz tb
                            if {$uz < $ta} { set xu [expr {$ta + 0.6}]; set xt [expr {$uz - 0.6}] } elseif {$ua > $tz} { set xu [expr {$tz - 0.6}]; set xt [expr {$ua + 0.6}] } else { set xu [expr {($ua + $uz) / 2.0}]; set xt $xu }
                            if {$ub ne "special"} { lappend EXTEND [list $ub [lindex $u 7] $xu] }
                            if {$tb ne "special"} { lappend EXTEND [list $tb [lindex $tn 7] $xt] }
                        }
                        break
                    }
                    lassign $best u t x
                    set ya [min [lindex $u 2] [lindex $t 2]]; set yb [max [lindex $u 2] [lindex $t 2]]
                    set on [list $u $t]
                    foreach pc $todo {
                        if {$pc eq $u} continue
                        lassign $pc n r y a z
                        if {$y > $ya && $y < $yb && $x >= $a + 0.2 && $x <= $z - 0.2} { lappend on $pc }
                    }
                    commit_col $net $x $on
                    foreach pc $on {
                        if {[lsearch -exact $tree $pc] < 0} { lappend tree $pc }
                        set todo [lsearch -all -inline -not -exact $todo $pc]
                    }
                    set tree [lmap pc $tree { refresh_piece $pc }]
                    set todo [lmap pc $todo { refresh_piece $pc }]
                }
                lappend CLUSTERS [list $reg $tree]
            }
        }
        if {[llength $CLUSTERS] == 1} continue
        set regs {}
        set k 0
        foreach cl $CLUSTERS { lappend regs [lindex $cl 0]; set TREE($k) [lindex $cl 1]; incr k }
        # between the groups: trunks, each joining one more group to those
        # already joined (the cheapest first)
        set nc [llength $CLUSTERS]
        set joined [list 0]
        set left {}
        for {set i 1} {$i < $nc} {incr i} { lappend left $i }
        set ok 1
        while {[llength $left] > 0} {
            set best ""
            foreach u $left {
                foreach t $joined {
                    set r [trunk_pair $net [lindex $regs $u] $TREE($u) [lindex $regs $t] $TREE($t)]
                    if {$r eq ""} continue
                    if {$best eq "" || [lindex $r 0] < [lindex $best 0]} { set best [concat $r [list $u]] }
                }
            }
            if {$best eq ""} {
                global env
                if {[info exists env(ROUTE_DEBUG)] && $env(ROUTE_DEBUG) eq $net} {
                    foreach u $left { puts "DEBUG $net left group $u in [lindex $regs $u]: [lmap pc $TREE($u) {format {%s y%.2f [%.2f %.2f]} [lindex $pc 5] [lindex $pc 2] [lindex $pc 3] [lindex $pc 4]}]" }
                    foreach t $joined { puts "DEBUG $net joined group $t in [lindex $regs $t]: [lmap pc $TREE($t) {format {%s y%.2f [%.2f %.2f]} [lindex $pc 5] [lindex $pc 2] [lindex $pc 3] [lindex $pc 4]}]" }
                    set u [lindex $left 0]
                    foreach yy {10.4 30.4 33.6 34.4 36.0 37.6 40.0 45.6 50.4 52.0 72.0 76.0 80.0 100.0 120.0 140.0 150.4 160.0} {
                        foreach pc $TREE($u) {
                            set tp [list $net [lindex $regs $u] $yy -1e9 1e9 special 0 $net]
                            puts "DEBUG   y=$yy from [lindex $pc 5]: [join_cost $net [lindex $regs $u] $pc $tp]"
                        }
                        foreach t $joined { foreach pc $TREE($t) {
                            set tp [list $net [lindex $regs $t] $yy -1e9 1e9 special 0 $net]
                            puts "DEBUG   y=$yy joined [lindex $pc 5]: [join_cost $net [lindex $regs $t] $pc $tp] m4 [m4_free $yy 30 60 $net]"
                        } }
                    }
                }
                set ok 0; break
            }
            lassign $best tot y du dt xs u
            foreach d [list $du $dt] {
                lassign $d pc x
                commit_col $net $x [list $pc] $y
            }
            set j [expr {int(round($y / $CP))}]
            lappend OCC4($j) [list [lindex $xs 0] [lindex $xs end] $net]
            lappend TRUNKS [list $net $y [lindex $xs 0] [lindex $xs end] $xs]
            lappend joined $u
            set left [lsearch -all -inline -not -exact $left $u]
        }
        if {!$ok} {
            lappend fails "$net: no trunk to [llength $left] of [llength $CLUSTERS] groups in [join [lsort -unique $regs] {, }]"
            # the groups left out reach toward their column's exit
            global EXITX
            foreach u [concat $left $joined] {
                foreach pc $TREE($u) {
                    set b [lindex $pc 5]
                    if {$b eq "special"} continue
                    set reg $IT($b,reg)
                    if {![info exists EXITX($reg)]} continue
                    lappend EXTEND [list $b [lindex $pc 7] $EXITX($reg)]
                }
            }
        }
    }
    return $fails
}
# the cheapest trunk between two groups of a net: {cost y drop_u drop_t xs}
proc trunk_pair {net ru tu rt tt} {
    global CP YMAX DRIVE
    if {[lsearch -exact $DRIVE $net] >= 0} { return "" }
    set cands {}
    foreach pc [concat $tu $tt] {
        set y0 [lindex $pc 2]
        for {set dj -10} {$dj <= 10} {incr dj} {
            set y [expr {(round($y0 / $CP) + $dj) * $CP}]
            # clear of the supply straps (metal4, 0.8 wide, 0.5 um from the edges)
            if {$y > 1.4 && $y < $YMAX - 1.4} { lappend cands $y }
        }
    }
    set r [trunk_pair1 $net $ru $tu $rt $tt [lsort -real -unique $cands]]
    if {$r ne ""} { return $r }
    # then anywhere, coarsely
    set cands {}
    for {set j 1} {$j * 3 * $CP < $YMAX - 1.4} {incr j} { if {$j * 3 * $CP > 1.4} { lappend cands [expr {$j * 3 * $CP}] } }
    return [trunk_pair1 $net $ru $tu $rt $tt $cands]
}
proc trunk_pair1 {net ru tu rt tt cands} {
    global CP YMAX
    set best ""
    foreach y $cands {
        set dd {}
        set tot 0.0
        foreach reg [list $ru $rt] tr [list $tu $tt] {
            set bestd ""
            foreach pc $tr {
                set tp [list $net $reg $y -1e9 1e9 special 0 $net]
                set jc [join_cost $net $reg $pc $tp]
                if {$jc eq ""} continue
                if {$bestd eq "" || [lindex $jc 1] < [lindex $bestd 2]} { set bestd [list $pc [lindex $jc 0] [lindex $jc 1]] }
            }
            if {$bestd eq ""} { set tot ""; break }
            lappend dd $bestd
            set tot [expr {$tot + ($reg eq "C" ? 1.0 : 3.0) * [lindex $bestd 2]}]
        }
        if {$tot eq ""} continue
        set xs [lsort -real [list [lindex $dd 0 1] [lindex $dd 1 1]]]
        if {![m4_free $y [lindex $xs 0] [lindex $xs end] $net]} continue
        set tot [expr {$tot + 0.05 * ([lindex $xs end] - [lindex $xs 0])}]
        if {$best eq "" || $tot < [lindex $best 0]} { set best [list $tot $y [lindex $dd 0] [lindex $dd 1] $xs] }
    }
    return $best
}
proc refresh_piece {pc} {
    global IT
    lassign $pc net reg y a z b k bn
    if {$b eq "special"} { return $pc }
    foreach seg [lindex $IT($b,slots) $k] {
        lassign $seg sa sz sn
        if {$sn eq $bn && $sa <= $a + 1e-9 && $sz >= $z - 1e-9} { return [list $net $reg $y $sa $sz $b $k $bn] }
    }
    return $pc
}
proc commit_col {net x pcs {yt ""}} {
    global OCC3 COLS CP
    set ys {}
    foreach pc $pcs { lappend ys [lindex $pc 2] }
    if {$yt ne ""} { lappend ys $yt }
    set ys [lsort -real $ys]
    set k [expr {int(round($x / $CP))}]
    lappend OCC3($k) [list [lindex $ys 0] [lindex $ys end] $net]
    set vias {}
    foreach pc $pcs {
        # the piece as it stands now (an earlier column may have lengthened it)
        set pc [refresh_piece $pc]
        piece_grow $pc $x
        lappend vias [lindex $pc 2]
    }
    lappend COLS [list $net $x [lindex $ys 0] [lindex $ys end] $vias $yt]
}

# ---------------------------------------------------------------- power
# vdd and vss: metal3 columns at fixed places, through every rail of their
# net that they cross, and metal4 straps across the columns.
set POWERCOLS {}   ;# {net x ya yb}
set POWERSTRAPS {} ;# {net y x1 x2}
set POWERNETS {vdd vss}
proc reserve_power {} {
    global POWERCOLS OCC3 CP
    foreach pcol $POWERCOLS {
        lassign $pcol net x ya yb
        set k [expr {int(round($x / $CP))}]
        lappend OCC3($k) [list $ya $yb $net]
    }
}

# ---------------------------------------------------------------- drawing
proc via1_at {x y} {
    # centre on the 5 nm grid: a cut's enclosure stays symmetric
    set x [sn $x]; set y [sn $y]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2_at {x y} {
    # centre on the 5 nm grid: a cut's enclosure stays symmetric
    set x [sn $x]; set y [sn $y]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
proc via3_at {x y} {
    # centre on the 5 nm grid: a cut's enclosure stays symmetric
    set x [sn $x]; set y [sn $y]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}
# the diffusion's source/drain-side edge of a strip, and the direction to its pads
proc strip_edge {s} {
    global IT
    if {$IT($s,pads) eq "top"} { return [list [expr {$IT($s,y0) + $IT($s,m)}] 1] }
    return [list [expr {$IT($s,y1) - $IT($s,m)}] -1]
}
set CELLMAP {}
proc draw_groups {} {
    global GROUPS GR IT MODEL CELLMAP
    foreach g $GROUPS {
        set s [gget $g strip]
        set t [gget $g t]; set w [gget $g w]; set l [gget $g l]
        set d [geo $t $w $l]
        dict with d {}
        lassign [strip_edge $s] ye sg
        set yp [expr {$ye + $sg * $w}]
        set x0 [gget $g x0]
        set names [gget $g names]
        set nf [gnf $g]
        for {set i 0} {$i < $nf} {incr i} {
            set ox [expr {$x0 + $i * $pitch}]
            if {$sg > 0} { set lly [expr {$ye - $lo}] } else { set lly [expr {$ye - $w - $hi}] }
            set llx [expr {$ox - $bx}]
            box [sn $llx]um [sn $lly]um [sn $llx]um [sn $lly]um
            set nm [lindex $names $i]
            if {$sg > 0} {
                magic::gencell sky130::$MODEL($t) $nm w $w l $l nf 1 m 1 guard 0 topc 1 botc 0
            } else {
                magic::gencell sky130::$MODEL($t) $nm w $w l $l nf 1 m 1 guard 0 topc 0 botc 1
            }
            select cell $nm
            set bb [box values]
            select clear
            set ex [expr {round([sn $llx] * 200)}]
            set ey [expr {round([sn $lly] * 200)}]
            if {abs([lindex $bb 0] - $ex) > 1 || abs([lindex $bb 1] - $ey) > 1} {
                error "cell $nm placed at [lrange $bb 0 1], meant $ex $ey"
            }
            if {[gget $g kind] ne ""} {
                lappend CELLMAP [list $nm [gget $g kind] [gget $g row] [gget $g col] $ox [expr {$ye + $sg * $w / 2.0}] $t $w $l]
            }
        }
        # pad rows: a bar over each run of one gate
        if {$sg > 0} {
            set m1a [expr {$yp + $p0}]; set m1b [expr {$yp + $p1}]
        } else {
            set m1a [expr {$yp - $p1}]; set m1b [expr {$yp - $p0}]
        }
        foreach run [gate_runs $g] {
            lassign $run i0 i1 net
            if {$i1 == $i0} continue
            set xa [expr {$x0 + $i0 * $pitch}]; set xb [expr {$x0 + $i1 * $pitch}]
            rect m1 [expr {$xa - $pw}] $m1a [expr {$xb + $pw}] $m1b
            if {$l < 0.33} {
                rect poly [expr {$xa - 0.165}] [expr {$m1a - 0.05}] [expr {$xb + 0.165}] [expr {$m1b + 0.05}]
                rect li [expr {$xa - 0.165}] [expr {$m1a + 0.03}] [expr {$xb + 0.165}] [expr {$m1b - 0.03}]
            }
        }
        # ties: a source/drain strip to a finger's pad
        foreach tie [gget $g ties] {
            lassign $tie j i
            set xs [expr {$x0 + ($j - 0.5) * $pitch}]
            set xi [expr {$x0 + $i * $pitch}]
            rect m1 [expr {$xs - 0.115}] [expr {$yp - $sg * 0.1}] [expr {$xs + 0.115}] [expr {$sg > 0 ? $m1b : $m1a}]
            rect m1 [min [expr {$xs - 0.115}] [expr {$xi - $pw}]] $m1a [max [expr {$xs + 0.115}] [expr {$xi + $pw}]] $m1b
        }
        set GR($g) [dict merge $GR($g) [dict create ye $ye sg $sg yp $yp m1a $m1a m1b $m1b]]
    }
}
# metal1 from each terminal to its track, with its via1
proc draw_terms {} {
    global ITEMS IT
    foreach b $ITEMS {
        if {$IT($b,type) ne "band"} continue
        foreach t $IT($b,terms) {
            lassign $t net x kind g i
            set yt [lindex $IT($b,ys) [slot_of $b [bnet $b $net [term_side $b $g]] $x]]
            if {$kind eq "sd"} {
                set ye [gget $g ye]
                rect m1 [expr {$x - 0.115}] $ye [expr {$x + 0.115}] $yt
            } else {
                set sg [gget $g sg]
                set from [expr {$sg > 0 ? [gget $g m1a] : [gget $g m1b]}]
                rect m1 [expr {$x - 0.13}] $from [expr {$x + 0.13}] $yt
            }
            via1_at $x $yt
        }
        foreach t $IT($b,rterms) {
            lassign $t net x kind g i
            set k [slot_of $b $net]
            # from below on the rail's lower half, from above on its upper half
            if {[term_side $b $g] eq "lo"} { set yr [lindex $IT($b,ys) $k] } else { set yr [lindex $IT($b,ys) [expr {$k + 1}]] }
            set ye [gget $g ye]
            rect m1 [expr {$x - 0.115}] $ye [expr {$x + 0.115}] $yr
            rect mcon [expr {$x - 0.085}] [expr {$yr - 0.085}] [expr {$x + 0.085}] [expr {$yr + 0.085}]
            via1_at $x $yr
        }
    }
}
# tracks, rails and their taps
proc draw_bands {} {
    global ITEMS IT
    foreach b $ITEMS {
        if {$IT($b,type) ne "band"} continue
        set k 0
        foreach s $IT($b,slots) {
            set y [lindex $IT($b,ys) $k]
            foreach seg $s {
                lassign $seg a z net
                if {$net eq "-"} continue
                if {$net eq $IT($b,rail) && $IT($b,rail) ne ""} {
                    # a rail: this slot and the next, over a tap
                    set y2 [lindex $IT($b,ys) [expr {$k + 1}]]
                    rect m2 $a [expr {$y - 0.13}] $z [expr {$y2 + 0.13}]
                    set yr [expr {($y + $y2) / 2.0}]
                    if {$net eq "vss"} { set tap psd; set tc psc } else { set tap nsd; set tc nsc }
                    rect $tap $a [expr {$yr - 0.21}] $z [expr {$yr + 0.21}]
                    rect $tc [expr {$a + 0.1}] [expr {$yr - 0.085}] [expr {$z - 0.1}] [expr {$yr + 0.085}]
                    rect li [expr {$a + 0.02}] [expr {$y - 0.165}] [expr {$z - 0.02}] [expr {$y2 + 0.165}]
                    # the tap's li to the rail's metal2 every 3 um or so,
                    # clear of the band's terminals (their metal1)
                    set txs {}
                    foreach t [concat $IT($b,terms) $IT($b,rterms)] { lappend txs [lindex $t 1] }
                    set last -1e9
                    for {set xt [expr {$a + 0.5}]} {$xt <= $z - 0.5} {set xt [expr {$xt + 0.1}]} {
                        if {$xt - $last < 3.0} continue
                        set ok 1
                        foreach tx $txs { if {abs($tx - $xt) < 0.65} { set ok 0; break } }
                        if {!$ok} continue
                        rect m1 [expr {$xt - 0.13}] [expr {$y - 0.16}] [expr {$xt + 0.13}] [expr {$y2 + 0.16}]
                        rect mcon [expr {$xt - 0.085}] [expr {$y - 0.085}] [expr {$xt + 0.085}] [expr {$y + 0.085}]
                        via1_at $xt $y2
                        set last $xt
                    }
                } else {
                    rect m2 $a [expr {$y - 0.13}] $z [expr {$y + 0.13}]
                }
            }
            incr k
        }
    }
}
proc draw_routes {} {
    global SPECIAL COLS TRUNKS POWERCOLS POWERSTRAPS IT
    foreach c $COLS {
        lassign $c net x ya yb vias yt
        rect m3 [expr {$x - 0.2}] [expr {$ya - 0.2}] [expr {$x + 0.2}] [expr {$yb + 0.2}]
        set vias [lsort -real -unique $vias]
        # a landing of flag 2 (a column's end on a via3 from metal4): no via2
        set v2 {}
        foreach y $vias {
            set virt 0
            foreach sp $SPECIAL {
                lassign $sp sn sr sy sa sz sf
                if {$sf == 2 && $sn eq $net && abs($sy - $y) < 1e-6 && $x >= $sa && $x <= $sz} { set virt 1 }
            }
            if {!$virt} { lappend v2 $y }
        }
        set vias $v2
        foreach y $vias { via2_at $x $y }
        # pads on neighbouring slots of one net: one metal2 piece
        foreach y1 [lrange $vias 0 end-1] y2 [lrange $vias 1 end] {
            if {$y2 - $y1 < 0.55} { rect m2 [expr {$x - 0.19}] $y1 [expr {$x + 0.19}] $y2 }
        }
        if {$yt ne ""} { via3_at $x $yt }
    }
    foreach t $TRUNKS {
        lassign $t net y xa xb xs
        rect m4 [expr {$xa - 0.25}] [expr {$y - 0.15}] [expr {$xb + 0.25}] [expr {$y + 0.15}]
    }
    set P [all_pieces]
    foreach pcol $POWERCOLS {
        lassign $pcol net x ya yb
        rect m3 [expr {$x - 0.2}] $ya [expr {$x + 0.2}] $yb
        foreach pc $P {
            lassign $pc n reg y a z b k
            if {$n ne $net} continue
            if {$y < $ya || $y > $yb || $x < $a + 0.2 || $x > $z - 0.2} continue
            if {$b ne "special" && $IT($b,rail) eq $net} {
                via2_at $x [expr {$y + 0.25}]
            } else {
                via2_at $x $y
            }
        }
        foreach ps $POWERSTRAPS {
            lassign $ps n y x1 x2
            if {$n eq $net && $y >= $ya && $y <= $yb && $x >= $x1 && $x <= $x2} { via3_at $x $y }
        }
    }
    foreach ps $POWERSTRAPS {
        lassign $ps n y x1 x2
        rect m4 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
    }
}
# n-wells: over each p strip and, where a band lies between two p strips or
# carries an n tap, over the band
proc draw_wells {} {
    global ITEMS IT REG
    set WELLS {}
    foreach s $ITEMS {
        if {$IT($s,type) ne "strip" || $IT($s,pol) ne "p"} continue
        set xa 1e9; set xb -1e9
        foreach g $IT($s,groups) {
            lassign [gext $g] a b
            set xa [min $xa $a]; set xb [max $xb $b]
        }
        set xa [expr {$xa - 0.5}]; set xb [expr {$xb + 0.5}]
        set ya [expr {$IT($s,y0) - 0.1}]; set yb [expr {$IT($s,y1) + 0.1}]
        lassign [neighbours $s] below above
        foreach nb [list $below $above] side {lo hi} {
            if {$nb eq "" || $IT($nb,type) ne "band"} continue
            set other [lindex [neighbours $nb] [expr {$side eq "lo" ? 0 : 1}]]
            set full 0
            if {$IT($nb,rail) ne "" && $IT($nb,rail) eq $IT($s,body)} { set full 1 }
            if {$other ne "" && $IT($other,type) eq "strip" && $IT($other,pol) eq "p" && $IT($other,body) eq $IT($s,body)} { set full 1 }
            if {$full} {
                if {$side eq "lo"} { set ya $IT($nb,y0) } else { set yb $IT($nb,y1) }
                if {$IT($nb,rail) ne ""} {
                    # over the rail's tap (its extent), within the band
                    set ra 1e9; set rz -1e9
                    foreach sl $IT($nb,slots) { foreach seg $sl {
                        lassign $seg sa sz sn
                        if {$sn eq $IT($nb,rail)} { set ra [min $ra $sa]; set rz [max $rz $sz] }
                    } }
                    if {$ra < $rz} {
                        set xa [min $xa [max [expr {$ra - 0.3}] [expr {$IT($nb,x0) + 0.1}]]]
                        set xb [max $xb [min [expr {$rz + 0.3}] [expr {$IT($nb,x1) - 0.1}]]]
                    }
                }
            }
        }
        rect nwell $xa $ya $xb $yb
        lappend WELLS [list $IT($s,body) $xa $ya $xb $yb]
    }
    # wells of one net closer than the well spacing (1.27 um): joined
    # across the gap where they face each other; of two nets: reported
    foreach w1 $WELLS {
        lassign $w1 n1 a1 b1 c1 d1
        foreach w2 $WELLS {
            lassign $w2 n2 a2 b2 c2 d2
            if {$w1 eq $w2} continue
            set gx [expr {$a2 - $c1}]
            set oy0 [max $b1 $b2]; set oy1 [min $d1 $d2]
            if {$gx > 0 && $gx < 1.27 && $oy1 - $oy0 > 0.3} {
                if {$n1 eq $n2} { rect nwell $c1 $oy0 $a2 $oy1 } else { puts "WELLGAP $n1 $n2 x [format %.2f $c1]..[format %.2f $a2] y [format %.2f $oy0]..[format %.2f $oy1]" }
            }
            set gy [expr {$b2 - $d1}]
            set ox0 [max $a1 $a2]; set ox1 [min $c1 $c2]
            if {$gy > 0 && $gy < 1.27 && $ox1 - $ox0 > 0.3} {
                if {$n1 eq $n2} {
                    rect nwell $ox0 $d1 $ox1 $b2
                    # a well of the net beside the bridge's ends: joined too
                    foreach w3 $WELLS {
                        lassign $w3 n3 a3 b3 c3 d3
                        if {$n3 ne $n1 || $b3 > $d1 || $d3 < $b2} continue
                        if {$a3 - $ox1 > 0 && $a3 - $ox1 < 1.27} { rect nwell $ox1 $d1 $a3 $b2 }
                        if {$ox0 - $c3 > 0 && $ox0 - $c3 < 1.27} { rect nwell $c3 $d1 $ox0 $b2 }
                    }
                } else { puts "WELLGAP $n1 $n2 y [format %.2f $d1]..[format %.2f $b2] x [format %.2f $ox0]..[format %.2f $ox1]" }
            }
        }
    }
}

# ====================================================================== the build
set XL1 49.0                     ;# left column 0 .. XL1
set XC  [expr {$XL1 + 1.0}]       ;# the core from XC, WC wide
# ====================================================================== core
# mirror arrays and steering rows

# interleave: the labels of N places (the lower half of an array, in snake
# order) given {label pairs ...}; each label comes as evenly spaced as the
# counts allow (the one furthest behind its share goes next)
proc spread {N groups} {
    array set have {}
    set tot 0
    foreach {g n} $groups { set have($g) 0; incr tot $n }
    if {$tot != $N} { error "spread: $tot pairs for $N places" }
    set labels {}
    for {set t 0} {$t < $N} {incr t} {
        set best ""; set bd -1e9
        foreach {g n} $groups {
            if {$have($g) >= $n} continue
            set d [expr {($t + 1.0) * $n / $N - $have($g)}]
            if {$d > $bd + 1e-9} { set bd $d; set best $g }
        }
        lappend labels $best
        incr have($best)
    }
    return $labels
}
# the full map of a four-row array: rows (bottom up) of labels; row r's cell
# c and row 3-r's cell n-1-c carry the same label (point symmetry)
proc cc_map {counts groups} {
    lassign $counts n0 n1 n2 n3
    if {$n0 != $n3 || $n1 != $n2} { error "cc_map: rows $counts are not symmetric" }
    set half [spread [expr {$n0 + $n1}] $groups]
    set r0 [lrange $half 0 [expr {$n0 - 1}]]
    set r1 [lreverse [lrange $half $n0 end]]
    set r3 [lreverse $r0]
    set r2 [lreverse $r1]
    return [list $r0 $r1 $r2 $r3]
}

set CPITCH 2.9      ;# main cells (l = 2)
set TPITCH 1.9      ;# follower tail cells (l = 1)

set NMAIN [cc_map {27 28 28 27} {R 2 P 8 0 3 1 6 2 12 3 24}]
set PMAIN [cc_map {26 27 27 26} {R 8 0 3 1 6 2 12 3 24}]
set NTAIL [cc_map {25 25 25 25} {r 2 B 3 a 3 b 6 c 12 d 24}]
set PTAIL [cc_map {25 25 25 25} {r 2 B 3 a 3 b 6 c 12 d 24}]

# one array row: cells on the row's axis XA at pitch, with a dummy at each end
proc array_row {strip pol kind labels xa pitch row {shift 0.0}} {
    set n [llength $labels]
    set c -1
    foreach lab [concat D $labels D] {
        set x [expr {$xa + ($c - ($n - 1) / 2.0) * $pitch + $shift}]
        if {$pol eq "n" && $kind eq "main"} {
            set body vss; set t n; set w 3; set l 2
            switch -- $lab {
                D { set g vss; set sd {vss vss}; set nm DN; set w 3 }
                R { set g iref; set sd {vss iref}; set nm XMND; set w 2.865 }
                P { set g vgne; set sd {vss snp}; set nm XMNRP; set w 2.978 }
                default { set g vgn$lab; set sd [list vss sn$lab]; set nm XMNL$lab }
            }
        } elseif {$pol eq "p" && $kind eq "main"} {
            set body vdd; set t pl; set w 12; set l 2
            switch -- $lab {
                D { set g vdd; set sd {vdd vdd}; set nm DP }
                R { set g vbp; set sd {vdd spr}; set nm XMPD }
                default { set g vgp$lab; set sd [list vdd sp$lab]; set nm XMPL$lab }
            }
        } elseif {$pol eq "n"} {
            set body vss; set t n; set w 1.5; set l 1
            switch -- $lab {
                D { set g vss; set sd {vss vss}; set nm DTN }
                r { set g vbnt; set sd {vss vbnt}; set nm XMTBN }
                B { set g vbnt; set sd {vss ta}; set nm XMTA }
                a { set g vtn0; set sd {vss ta}; set nm XMTA0 }
                b { set g vtn1; set sd {vss ta}; set nm XMTA1 }
                c { set g vtn2; set sd {vss ta}; set nm XMTA2 }
                d { set g vtn3; set sd {vss ta}; set nm XMTA3 }
            }
        } else {
            set body vdd; set t pl; set w 6; set l 1
            switch -- $lab {
                D { set g vdd; set sd {vdd vdd}; set nm DTP }
                r { set g vbpt; set sd {vdd vbpt}; set nm XMTBP }
                B { set g vbpt; set sd {vdd tb}; set nm XMTB }
                a { set g vtp0; set sd {vdd tb}; set nm XMTB0 }
                b { set g vtp1; set sd {vdd tb}; set nm XMTB1 }
                c { set g vtp2; set sd {vdd tb}; set nm XMTB2 }
                d { set g vtp3; set sd {vdd tb}; set nm XMTB3 }
            }
        }
        set opts [list kind $lab row $row col $c]
        if {$lab eq "D"} {
            lappend opts ties {{1 0}} nodrop 1
        } elseif {$lab eq "R" && $pol eq "n" || $lab eq "r"} {
            lappend opts ties {{1 0}} tienoband 1
        }
        group $strip $t $w $l $x [list $g] $sd [list [uname $nm]] {*}$opts
        incr c
    }
}
proc uname {base} {
    global UCNT
    if {![info exists UCNT($base)]} { set UCNT($base) 0 }
    incr UCNT($base)
    return "${base}_$UCNT($base)"
}

# steering: one continuous diffusion of fingers; legs 3, 2, 1, 0 of
# 2 x 3 x 2^k fingers, a drain (out or dump) at each end and between legs
proc steer_group {strip t w l x0 gate drain src name} {
    set gates {}; set sds [list $drain]; set names {}
    foreach k {3 2 1 0} {
        set nf [expr {6 * (1 << $k)}]
        for {set i 0} {$i < $nf} {incr i} {
            lappend gates $gate
            lappend names [uname ${name}$k]
            if {$i % 2 == 0} { lappend sds $src$k } else { lappend sds $drain }
        }
    }
    return [group $strip $t $w $l $x0 $gates $sds $names nodrop 1]
}
# a plain multi-finger device: sources at both ends (nf even) or source left
proc fingers {strip t w l x0 nf g s d name args} {
    set gates {}; set sds {}; set names {}
    for {set i 0} {$i < $nf} {incr i} {
        lappend gates $g
        lappend names [uname $name]
        lappend sds [expr {$i % 2 == 0 ? $s : $d}]
    }
    lappend sds [expr {$nf % 2 == 0 ? $s : $d}]
    return [group $strip $t $w $l $x0 $gates $sds $names {*}$args]
}

# devices placed left to right in a strip from x (the first diffusion's left
# edge): each spec {t w l nf g s d name ?opts?}; returns the next free x
proc chain {strip x specs {gap 0.5}} {
    foreach sp $specs {
        lassign $sp t w l nf g s d name opts
        set x0 [expr {$x + $l / 2.0 + 0.29}]
        set gid [fingers $strip $t $w $l $x0 $nf $g $s $d $name {*}$opts]
        lassign [gext $gid] a b
        set x [expr {$b + $gap}]
    }
    return $x
}

# a block of logic in region reg: NMOS and PMOS devices in strips of at most
# width wmax, as many N strips as P strips, in the order
#   D(vss) N G P D(vdd) P G N D(vss) N G P ...
# (N and P strips share their gate bands); each strip's devices are specs
# as for chain, in order.
proc spec_w {sp} {
    lassign $sp t w l nf
    return [expr {[gwidth $nf $l] + 0.5}]
}
proc split_rows {specs nrows} {
    set tot 0.0
    foreach sp $specs { set tot [expr {$tot + [spec_w $sp]}] }
    set per [expr {$tot / $nrows}]
    set rows {}; set cur {}; set w 0.0
    foreach sp $specs {
        set dw [spec_w $sp]
        if {$w + $dw / 2.0 > $per && $cur ne "" && [llength $rows] < $nrows - 1} { lappend rows $cur; set cur {}; set w 0.0 }
        lappend cur $sp
        set w [expr {$w + $dw}]
    }
    lappend rows $cur
    return $rows
}
proc logic_block {reg pre x0 wmax nspecs pspecs} {
    set wn 0.0; set wp 0.0
    foreach sp $nspecs { set wn [expr {$wn + [spec_w $sp]}] }
    foreach sp $pspecs { set wp [expr {$wp + [spec_w $sp]}] }
    set nr [expr {max(int(ceil($wn / $wmax)), int(ceil($wp / $wmax)), 1)}]
    while 1 {
        set R(n) [split_rows $nspecs $nr]
        set R(p) [split_rows $pspecs $nr]
        set ok 1
        foreach kind {n p} {
            foreach row $R($kind) {
                set w 0.0
                foreach sp $row { set w [expr {$w + [spec_w $sp]}] }
                if {$w > $wmax + 0.5} { set ok 0 }
            }
        }
        if {$ok} break
        incr nr
    }
    set k 0
    band $reg ${pre}b$k D vss {{vss auto}}
    incr k
    for {set r 0} {$r < $nr} {incr r} {
        if {$r % 2 == 0} { set seq {n top p bot} } else { set seq {p top n bot} }
        foreach {kind pads} $seq {
            set s ${pre}${kind}[expr {$r + 1}]
            strip $reg $s $pads $kind
            chain $s $x0 [lindex $R($kind) $r]
            if {$pads eq "top"} {
                band $reg ${pre}b$k G
            } elseif {$kind eq "p"} {
                band $reg ${pre}b$k D vdd {{vdd auto}}
            } else {
                band $reg ${pre}b$k D vss {{vss auto}}
            }
            incr k
        }
    }
    return [expr {$nr % 2 == 0 ? "vss" : "vdd"}]
}

# N and P devices in columns, the P above the N of the same column: one N
# strip (pads top) and one P strip (pads bottom) sharing their gate band,
# D(vss) below, D(vdd) above. cols: {{nspecs pspecs} ...}
proc pair_block {reg pre x0 cols {lead 1}} {
    if {$lead} { band $reg ${pre}d0 D vss {{vss auto}} }
    strip $reg ${pre}n top n
    band $reg ${pre}g G
    strip $reg ${pre}p bot p
    band $reg ${pre}d1 D vdd {{vdd auto}}
    set x $x0
    foreach c $cols {
        lassign $c nsp psp
        set xn [chain ${pre}n $x $nsp]
        set xp [chain ${pre}p $x $psp]
        set x [max $xn $xp]
    }
    return $x
}
# ====================================================================== core stack
set WC 90.0
set XA [expr {$XC + $WC / 2.0}]
# the tail rows are shorter than the main rows: they stand at the core's
# right; the room at their left holds the regulators (top) and the vph
# capacitors and the rails' resistors (bottom)
set WT 54.0
set XT [expr {$XC + $WC - $WT / 2.0}]
region CNT [expr {$XC + $WC - $WT}] [expr {$XC + $WC}]
region C $XC [expr {$XC + $WC}]
region CPT [expr {$XC + $WC - $WT}] [expr {$XC + $WC}]

# --- NMOS tails (bottom), rows t0..t3 from the bottom
band CNT D_N4 D vss {{vss 0}}
strip CNT nt0 top n
band CNT G_N3 G
strip CNT nt1 bot n
band CNT D_N3 D vss {{vss 1}}
strip CNT nt2 top n
band CNT G_N2 G
strip CNT nt3 bot n
band CNT D_N2a D vss {{vss auto}}
# --- NMOS main rows r0..r3
band C D_N2 D vss {{vss auto}}
strip C nm0 top n
band C G_N1 G
strip C nm1 bot n
band C D_N1 D vss {{vss auto}}
strip C nm2 top n
band C G_N0 G
strip C nm3 bot n
band C D_N0 D vss {{vss auto}}
# --- steering
strip C rBn top n
band C G_NS G "" {{vss 1}} 3
strip C rAn bot n
band C OUT D "" {{sn0 0} {sn1 0} {sn2 0} {sn3 0} {vss 1} {out 2} {vdd 3} {sp0 4} {sp1 4} {sp2 4} {sp3 4}} 5
strip C rAp top p
band C G_PS G "" {{vdd 1}} 3
strip C rBp bot p
band C D_P0 D vdd {{vdd auto}}
# --- PMOS main rows M0..M3
strip C pm0 top p
band C G_P0 G
strip C pm1 bot p
# (its rail in the middle: the n-tap within 15 um of both rows' far ends, LU.3)
band C D_P1 D vdd {{vdd 3}}
strip C pm2 top p
band C G_P1 G
strip C pm3 bot p
band C D_P2 D vdd {{vdd auto}}
# --- the keepers of the PMOS legs' drains (pfet_01v8_lvt w=0.42 l=10 on
# vbp), one row above the top main row: their drains on that row's sp tracks
strip C pk top p
band C G_PK G
band CPT D_P2a D vdd {{vdd auto}}
# --- PMOS tails T0..T3
strip CPT pt0 top p
band CPT G_P2 G
strip CPT pt1 bot p
band CPT D_P3 D vdd {{vdd 1}}
strip CPT pt2 top p
band CPT G_P3 G
strip CPT pt3 bot p
band CPT D_P4 D vdd {{vdd 1}}

# rows whose cells would stand over one another across a shared band are
# shifted by a quarter pitch, one each way (the map stays point-symmetric):
# the two middle main rows, and the tail rows alternately
set qc [expr {$CPITCH / 4.0}]
set qt [expr {$TPITCH / 4.0}]
foreach s {nt0 nt1 nt2 nt3} r {0 1 2 3} sh [list -$qt $qt -$qt $qt] { array_row $s n tail [lindex $NTAIL $r] $XT $TPITCH nt$r $sh }
foreach s {nm0 nm1 nm2 nm3} r {0 1 2 3} sh [list 0 $qc -$qc 0] { array_row $s n main [lindex $NMAIN $r] $XA $CPITCH nm$r $sh }
foreach s {pm0 pm1 pm2 pm3} r {0 1 2 3} sh [list 0 $qc -$qc 0] { array_row $s p main [lindex $PMAIN $r] $XA $CPITCH pm$r $sh }
foreach s {pt0 pt1 pt2 pt3} r {0 1 2 3} sh [list -$qt $qt -$qt $qt] { array_row $s p tail [lindex $PTAIL $r] $XT $TPITCH pt$r $sh }
set IT(D_N3,split) {ta}
set IT(D_P3,split) {tb}
set IT(D_N0,split) {sn0 sn1 sn2 sn3 snp}
set IT(D_P0,split) {sp0 sp1 sp2 sp3 spr}

# --- steering rows: each one diffusion, from the core's left edge
set XS [expr {$XC + 3.0}]
set gA [steer_group rAp p 1.5 0.25 $XS guo out sp XMPO]
set gAn [steer_group rAn nl 0.75 0.25 $XS gdo out sn XMNO]
set gB [steer_group rBp p 1.5 0.25 $XS gud dump sp XMPS]
set gBn [steer_group rBn nl 0.75 0.25 $XS gdd dump sn XMNS]
# reference-branch cascodes and the replicas, right of the dump side
lassign [gext $gB] a xe
set x [expr {$xe + 0.27 + 0.415 + 0.5}]
set gPDC [fingers rBp p 1.5 0.25 $x 16 vpl spr vbp XMPDC nodrop 1]
lassign [gext $gPDC] a xe
set gBP [group rBp p 1.5 0.25 [expr {$xe + 0.27 + 0.415 + 0.5}] {vplr vplr} {yp vplr yp} [list [uname XMBP] [uname XMBP]] ties {{1 0}} nodrop 1]
lassign [gext $gBn] a xe
set x [expr {$xe + 0.27 + 0.415 + 0.5}]
set gNRPC [fingers rBn nl 0.75 0.25 $x 16 vnh snp vbp XMNRPC nodrop 1]
lassign [gext $gNRPC] a xe
set gBN [group rBn nl 0.75 0.25 [expr {$xe + 0.27 + 0.415 + 0.5}] {vnhr vnhr} {yn vnhr yn} [list [uname XMBN] [uname XMBN]] ties {{1 0}} nodrop 1]
# PMOS keepers XMPK3 XMPK2 XMPK1 XMPK0, centred on the array's axis
set xk [expr {$XA - (4 * 10.58 + 3 * 1.0) / 2.0}]
chain pk $xk [list {pl 0.42 10 1 vbp vdd sp3 XMPK3} {pl 0.42 10 1 vbp vdd sp2 XMPK2} {pl 0.42 10 1 vbp vdd sp1 XMPK1} {pl 0.42 10 1 vbp vdd sp0 XMPK0}] 1.0
# the hold switches on out, in the output rows right of the steering
# devices (out stays on the output band's track between its vss and vdd
# straps): XMG3n (out to dump, nfet_01v8_lvt w=10 as 16 fingers of 0.625),
# XMG1n (out to the follower's input, w=1 as two of 0.5) in rAn; XMG3p
# (pfet_01v8_lvt w=20 l=0.35 as 16 fingers of 1.25), XMG1p in rAp
set XH [expr {$XC + 66.0}]
chain rAn $XH [list {nl 0.625 0.15 16 hold dump out XMG3n} {nl 0.5 0.15 2 holdb inp out XMG1n}] 0.6
# (the PMOS ones beyond the NMOS ones in x: no terminal from below faces one
# from above across the band)
chain rAp [expr {$XH + 10.0}] [list {pl 1.25 0.35 16 holdb dump out XMG3p} {pl 1 0.35 1 hold inp out XMG1p}] 0.6
# keepers of the NMOS legs' drains (a diode of 40 nA each): at the ends of
# the two short main rows, beyond the dummies, on the rows' drain bands
foreach {s side k} {nm3 -1 0 nm3 1 1 nm0 -1 2 nm0 1 3} {
    set xd [expr {$XA + $side * (14 * $CPITCH + 1.29 + 0.3 + 0.79)}]
    group $s n 0.42 1 $xd [list sn$k] [list vss sn$k] [list [uname XMNK$k]] ties {{1 0}} nodrop 1
}
set XR0 [expr {$XC + $WC + 1.6}]  ;# right column XR0 .. XR1
set XR1 [expr {$XR0 + 31.0}]
# ====================================================================== right column
# x from XR0 to XR1: the gate-line switches of both arrays, the bit and
# control logic, the keepers of the PMOS legs' drains, the follower with the
# dump capacitor over it, the hold divider, the NMOS bias cells (vgne)
# the divider's resistors stand below the follower
set XRR $XR1
region R $XR0 $XRR
set xr [expr {$XR0 + 0.6}]
set WR [expr {$XRR - $XR0 - 1.2}]
proc n1 {name d g s} { return [list n 1 0.15 1 $g $s $d $name] }
proc p1 {name d g s {w 1}} { return [list p $w 0.15 1 $g $s $d $name] }
proc pl1 {name d g s} { return [list pl 1 0.35 1 $g $s $d $name] }

# --- the follower: NMOS-input pair (A: XMA1, B: XMA2, ABBA, B a diode on
# dump) and the PMOS-input OTA's NMOS mirror (XMB3 diode, XMB4), one N strip;
# the NMOS-input OTA's PMOS mirror (XMA3 diode, XMA4), one P strip; the
# PMOS-input pair (XMB1, XMB2 a diode, ABBA) in its own well (body tb)
proc abba {strip t w l x0 a b sa sb sd common nma nmb reps tieb} {
    # fingers A B B A ... : strips  sa common sb common sa ...
    set gates {}; set sds [list $sa]; set names {}; set ties {}
    for {set r 0} {$r < $reps} {incr r} {
        foreach f {A B B A} {
            set i [llength $gates]
            if {$f eq "A"} { lappend gates $a; lappend names [uname $nma] } else { lappend gates $b; lappend names [uname $nmb] }
        }
        lappend sds $common $sb $common $sa
    }
    if {$tieb} {
        # each B finger's pad to the strip it shares with the other B (sb)
        for {set r 0} {$r < $reps} {incr r} {
            set j [expr {4 * $r + 2}]
            lappend ties [list $j [expr {4 * $r + 1}]] [list $j [expr {4 * $r + 2}]]
        }
    }
    return [group $strip $t $w $l $x0 $gates $sds $names ties $ties]
}
band R rf_d0 D vss {{vss auto}}
strip R rf_n top n
set g1 [abba rf_n nl 5 0.5 [expr {$xr + 0.54}] inp dump am dump - ta XMA1 XMA2 2 1]
lassign [gext $g1] a b
# XMB3 (bm diode) and XMB4 (dump): fingers 3 4 4 3 3 4 4 3, one gate bm
set gates {}; set sds {bm}; set names {}; set ties {}
foreach f {3 4 4 3 3 4 4 3} {
    lappend gates bm
    lappend names [uname [expr {$f == 3 ? "XMB3" : "XMB4"}]]
}
set sds {bm vss dump vss bm vss dump vss bm}
set g2 [group rf_n n 5 0.5 [expr {$b + 0.5 + 0.54}] $gates $sds $names ties {{0 0} {4 3}}]
lassign [gext $g2] a b
# the hold divider's switch: XMNF (nfet w=10 l=0.15, four fingers of 2.5)
# and the NMOS half of the divider's switch to the follower's input (XMG2n);
# the switches on out (XMG1, XMG3) stand in the steering rows
chain rf_n [expr {$b + 0.6}] [list {n 2.5 0.15 4 hold vss vrb XMNF} {n 1 0.15 1 hold inp vref XMG2n}]
band R rf_g1 G
strip R rf_p bot p
set gates {}; set names {}
foreach f {3 4 4 3 3 4 4 3 3 4 4 3} { lappend gates am; lappend names [uname [expr {$f == 3 ? "XMA3" : "XMA4"}]] }
set g3 [group rf_p pl 10 0.5 [expr {$xr + 0.54}] $gates {am vdd dump vdd am vdd dump vdd am vdd dump vdd am} $names ties {{0 0} {4 3} {8 7}}]
# the PMOS half of the divider's switch (XMG2p)
lassign [gext $g3] a b
chain rf_p [expr {$b + 0.6}] [list {p 1 0.15 1 holdb inp vref XMG2p}]
band R rf_d1 D vdd {{vdd auto}}
spacer R rf_sp 1.5
band R rf_d2 D tb {{tb auto}}
strip R rf_pb top p tb
set g4 [abba rf_pb pl 10 0.5 [expr {$xr + 1.5}] inp dump bm dump - tb XMB1 XMB2 2 1]
band R rf_g2 G

# --- upper part, full width: the NMOS bias cells (gate vgne; the dump
# capacitor over them), the PMOS-side switches, the logic, the PMOS keepers
region R2 $XR0 $XR1
set xr2 [expr {$XR0 + 0.6}]
set WR2 [expr {$XR1 - $XR0 - 1.2}]
# NMOS bias cells: unit cells of the main array (nfet w=3 l=2) on vgne, six a
# row between two dummies
set nbias {}
foreach {nm n d} {XMNFB 16 vnh XMNPH 4 vph XMTN 4 tn XMNT 4 vbt XMNBP 2 vplr XMNYH 2 yh XMTBPS 4 vbpt} {
    for {set i 0} {$i < $n} {incr i} { lappend nbias [list $nm $d] }
}
set rowsb {}
for {set i 0} {$i < [llength $nbias]} {incr i 6} { lappend rowsb [lrange $nbias $i [expr {$i + 5}]] }
band R2 nb_d0 D vss {{vss auto}}
set k 0
foreach row $rowsb {
    set pads [expr {$k % 2 == 0 ? "top" : "bot"}]
    strip R2 nb$k $pads n
    set x [expr {$xr2 + 1.29 + 0.2}]
    set cells [concat [list {DN vss}] $row [list {DN vss}]]
    foreach c $cells {
        lassign $c nm d
        if {$nm eq "DN"} {
            group nb$k n 3 2 $x vss {vss vss} [list [uname DNB]] ties {{1 0}} nodrop 1
        } else {
            group nb$k n 3 2 $x vgne [list vss $d] [list [uname $nm]]
        }
        set x [expr {$x + $CPITCH}]
    }
    if {$pads eq "top"} { band R2 nb_g$k G } else { band R2 nb_d[expr {$k + 1}] D vss {{vss auto}} }
    incr k
}

# --- NMOS-side switches: per bit, the transmission gates of vgn_k (to iref)
# and vtn_k (to vbnt), NMOS under PMOS, and their pull-downs; the gating of
# vgne; the hold divider's switch XMNF
set cols {}
foreach k {0 1 2 3} {
    lappend cols [list [list [n1 XMTN${k}n vgn$k on$k iref] [n1 XMKN$k vgn$k onb$k vss]] [list [pl1 XMTN${k}p vgn$k onb$k iref]]]
    lappend cols [list [list [n1 XMTT${k}n vtn$k on$k vbnt] [n1 XMKT$k vtn$k onb$k vss]] [list [pl1 XMTT${k}p vtn$k onb$k vbnt]]]
}
lappend cols [list [list [n1 XMTNE vgne eni iref] [n1 XMPDE vgne enb vss]] [list [pl1 XMTPE vgne enb iref]]]
lappend cols [list [list [n1 XMTBNE vbnt enb vss]] {}]
pair_block R2 rs $xr2 $cols 0
spacer R2 rs_sp 0.8
band R2 rw_d0 D vss {{vss auto}}
# --- PMOS-side switches: per bit, the transmission gates of vgp_k (to
# vbp) and vtp_k (to vbpt), NMOS under PMOS, and their pull-ups; vbp's and
# vbpt's enables
set cols {}
foreach k {0 1 2 3} {
    lappend cols [list [list [n1 XMTP${k}n vgp$k on$k vbp]] [list [pl1 XMTP${k}p vgp$k onb$k vbp] [p1 XMKP$k vgp$k on$k vdd]]]
    lappend cols [list [list [n1 XMTU${k}n vtp$k on$k vbpt]] [list [pl1 XMTU${k}p vtp$k onb$k vbpt] [p1 XMKU$k vtp$k on$k vdd]]]
}
lappend cols [list {} [list [p1 XMPUE vbp eni vdd] [p1 XMTBPE vbpt eni vdd]]]
pair_block R2 rw $xr2 $cols 0
# --- the bit logic (on_k = icp_k and en) and the control logic, and the
# rails' enables
set ns {}; set ps {}
lappend ps [p1 XMPTE vbt eni vdd]
foreach k {0 1 2 3} {
    lappend ns [n1 XMNB${k}a onb$k icp$k nb$k] [n1 XMNB${k}b nb$k en vss] [n1 XMNB${k}c on$k onb$k vss]
    lappend ps [p1 XMPB${k}a onb$k icp$k vdd] [p1 XMPB${k}b onb$k en vdd] [p1 XMPB${k}c on$k onb$k vdd 2]
}
# enb, eni, calb, run (NOR of enb, cal_hold), runb, hold (NOR of enb, calb), holdb
lappend ns [n1 XMNI1 enb en vss] [n1 XMNI2 eni enb vss] [n1 XMNI3 calb cal_hold vss] \
    [n1 XMNR1 run enb vss] [n1 XMNR2 run cal_hold vss] [n1 XMNI4 runb run vss] \
    [n1 XMNH1 hold enb vss] [n1 XMNH2 hold calb vss] [n1 XMNI5 holdb hold vss] \
    
lappend ps [p1 XMPI1 enb en vdd 2] [p1 XMPI2 eni enb vdd 2] [p1 XMPI3 calb cal_hold vdd 2] \
    [p1 XMPR1 nr1 enb vdd 2] [p1 XMPR2 run cal_hold nr1 2] [p1 XMPI4 runb run vdd 2] \
    [p1 XMPH1 nh1 enb vdd 2] [p1 XMPH2 hold calb nh1 2] [p1 XMPI5 holdb hold vdd 2]
spacer R2 rl_sp 0.8
set last [logic_block R2 rl $xr2 $WR2 $ns $ps]
# the vpl regulator's PMOS input pair in its own well (body tp), 1.4 um
# from the wells below: XMP1 (vplr, to g1), XMP2 (vpl, to otap1),
# pfet_01v8_lvt w=10 l=0.5 as two fingers of 5
spacer R2 rt_sp 1.4
band R2 rt_d0 D tp {{tp auto}}
strip R2 rt_p top p tp
chain rt_p $xr2 [list {pl 5 0.5 2 vplr tp g1 XMP1} {pl 5 0.5 2 vpl tp otap1 XMP2}] 0.6
band R2 rt_g G
# ====================================================================== left column
# x from 0 to XL1: bottom, the vnh rail's MOS capacitors (the Miller MIM over
# them) and its regulator; middle, beside the steering rows, the drive
# (the PFD's lines enter here at the left edge); top, the vpl rail's MOS
# capacitors (its Miller MIM over them), its regulator, the vph and vnl rails,
# the PMOS bias cells (vbt)
set xl [expr {0.6}]

# --- bottom: 12 MOS capacitors on vnh (nfet w=10 l=10 in inversion), three
# rows of four; the regulator's devices in a row above them
region LB 0.0 $XL1
proc caprow {strip t net body n x0} {
    set d [geo $t 10 10]
    set pitch [expr {2 * [dict get $d bx] + 0.5}]
    set x [expr {$x0 + [dict get $d bx]}]
    for {set i 0} {$i < $n} {incr i} {
        group $strip $t 10 10 $x [list $net] [list $body $body] [list [uname [expr {$net eq "vnh" ? "XMCNH" : $net eq "vpl" ? "XMCPL" : $net eq "vph" ? "XMCPH" : "XMCNL"}]]]
        set x [expr {$x + $pitch}]
    }
    return [expr {$x - [dict get $d bx] + 0.25}]
}
band LB lb_d0 D vss {{vss auto}}
strip LB lb_c1 top n
caprow lb_c1 n vnh vss 4 $xl
band LB lb_g1 G
strip LB lb_c2 bot n
caprow lb_c2 n vnh vss 4 $xl
band LB lb_d1 D vss {{vss auto}}
strip LB lb_c3 top n
caprow lb_c3 n vnh vss 4 $xl
band LB lb_g2 G

# --- middle: the drive. From the bottom: the PMOS finishers of the NMOS
# lines in their own well (body vnh); the NMOS lines' drivers with the DN
# path's NMOS gates; the PMOS lines' drivers with the UP path's NMOS gates;
# every PMOS gate of both paths. The drive lines leave on the right, over a
# zone clear of devices (from XD1 to the core's edge), each on a column of
# its own.
region LM 0.0 $XC
set XD1 [expr {$XL1 - 9.0}]
band LM lm_v0 D vnh [list [list vnh 0 [expr {$xl - 0.3}] 10.0]]
strip LM lm_v top p vnh
# XMDW3 (gdo, gate yab), XMDX3 (gdd, gate ya): pfet_01v8_lvt w=24 l=0.35,
# four fingers of 6
set x [chain lm_v [expr {$xl + 0.4}] [list {pl 6 0.35 4 yab vnh gdo XMDW3} {pl 6 0.35 4 ya vnh gdd XMDX3}] 2.0]
band LM lm_g0 G
strip LM lm_n1 bot n
# DN path: NAND(dn, run) -> ya1 (XMNG5 on ng5, XMNG6), NOR(dnb, runb) -> yb1
# (XMNG7, XMNG8), the skewed inverters' NMOS XMNG2C (ya), XMNG2D (yab); then
# the NMOS lines' drivers: XMDW1 (gdo to vnl, gate yab; nfet w=3), XMDW2 (vnh
# to gdo, gate ya; nfet_01v8_lvt w=60 as 24 fingers of 2.5), XMDX2 (vnh to
# gdd, gate yab), XMDX1 (gdd to vnl, gate ya)
set x [chain lm_n1 $xl [list {n 3 0.15 2 dn ng5 ya1 XMNG5} {n 3 0.15 2 run vss ng5 XMNG6} \
    {n 3 0.15 1 dnb vss yb1 XMNG7} {n 3 0.15 1 runb vss yb1 XMNG8} \
    {n 3 0.15 2 ya1 vss ya XMNG2C} {n 3 0.15 2 yb1 vss yab XMNG2D}] 0.6]
set x [chain lm_n1 [expr {$x + 1.0}] [list {n 3 0.15 1 yab vnl gdo XMDW1} {nl 2.5 0.15 24 ya vnh gdo XMDW2} \
    {nl 2.5 0.15 24 yab vnh gdd XMDX2} {n 3 0.15 1 ya vnl gdd XMDX1}] 1.0]
band LM lm_d1 D vss {{vss auto}}
strip LM lm_n2 top n
# UP path: XMNG1 (xa1, ng1), XMNG2; XMNG3, XMNG4 (xb1); XMNG2A (xa), XMNG2B
# (xab), w=4 as two fingers of 2; then the PMOS lines' drivers: XMDU1 (guo to
# vpl, gate xa; nfet w=20 as eight fingers of 2.5), XMDU2 (vph to guo, gate
# xab; nfet_01v8_lvt w=10 as four), XMDV2 (vph to gud, gate xa), XMDV1 (gud to vpl, gate xab)
set x [chain lm_n2 $xl [list {n 3 0.15 2 up ng1 xa1 XMNG1} {n 3 0.15 2 run vss ng1 XMNG2} \
    {n 3 0.15 1 upb vss xb1 XMNG3} {n 3 0.15 1 runb vss xb1 XMNG4} \
    {n 2 0.15 2 xa1 vss xa XMNG2A} {n 2 0.15 2 xb1 vss xab XMNG2B}] 0.6]
set x [chain lm_n2 [expr {$x + 1.0}] [list {n 2.5 0.15 8 xa vpl guo XMDU1} {nl 2.5 0.15 4 xab vph guo XMDU2} \
    {nl 2.5 0.15 4 xa vph gud XMDV2} {n 2.5 0.15 8 xab vpl gud XMDV1}] 1.0]
band LM lm_g1 G
strip LM lm_p1 bot p
# PMOS of both paths: XMPG5, XMPG6 (ya1), XMPG8 (pg8, runb), XMPG7 (yb1,
# dnb), XMPG2C (ya), XMPG2D (yab), w=36 as six fingers of 6; XMPG1, XMPG2
# (xa1), XMPG4 (pg4), XMPG3 (xb1), XMPG2A (xa), XMPG2B (xab), w=24 as four
set x [chain lm_p1 $xl [list {p 6 0.15 1 dn vdd ya1 XMPG5} {p 6 0.15 1 run vdd ya1 XMPG6} \
    {p 6 0.15 2 runb vdd pg8 XMPG8} {p 6 0.15 2 dnb pg8 yb1 XMPG7} \
    {p 6 0.15 6 ya1 vdd ya XMPG2C} {p 6 0.15 6 yb1 vdd yab XMPG2D}] 0.6]
set x [chain lm_p1 [expr {$x + 1.0}] [list {p 6 0.15 1 up vdd xa1 XMPG1} {p 6 0.15 1 run vdd xa1 XMPG2} \
    {p 6 0.15 2 runb vdd pg4 XMPG4} {p 6 0.15 2 upb pg4 xb1 XMPG3} \
    {p 6 0.15 4 xa1 vdd xa XMPG2A} {p 6 0.15 4 xb1 vdd xab XMPG2B}] 0.6]
band LM lm_d2 D vdd {{vdd auto}}

# --- beside the PMOS tail rows (region LY, inside the core's width): the
# regulators of vnh and vpl, the vph follower, the vnl diode, vnl's MOS
# capacitors
region LY $XC [expr {$XC + $WC - $WT - 1.0}]
set xy [expr {$XC + 0.6}]
band LY ly_d0 D vss {{vss auto}}
strip LY ly_n1 top n
# vnh regulator, NMOS: input pair XMN1 (vnhr), XMN2 (vnh) over tn,
# nfet_01v8_lvt w=10 l=0.5 as two fingers of 5; vpl regulator, NMOS: mirror
# XMP3 (diode otap1), XMP4 (g1), nfet_01v8_lvt w=2 l=1; output device XMSP
# (nfet_01v8_lvt w=20 l=0.5, two fingers of 10); vph: NMOS follower XMPH
# (vdd to vph, gate yh; nfet_01v8_lvt w=80 l=0.5, eight fingers of 10);
# vnl: NMOS diode XMNL (nfet_01v8_lvt w=80 l=0.5, eight fingers of 10)
set x [chain ly_n1 $xy [list \
    {nl 5 0.5 2 vnhr tn g2 XMN1} {nl 5 0.5 2 vnh tn otan1 XMN2} \
    {nl 2 1 1 otap1 vss otap1 XMP3} {nl 2 1 1 otap1 vss g1 XMP4} \
    {nl 10 0.5 2 g1 vss vpl XMSP} {nl 10 0.5 8 yh vph vdd XMPH} {nl 10 0.5 8 vnl vss vnl XMNL} \
    {n 1 0.15 1 enb vss g1 XMEG1} {n 1 0.15 1 enb vss vnh XMENH} {n 1 0.15 1 enb vss vnl XMENL}] 0.6]
band LY ly_g1 G
strip LY ly_p1 bot p
# vnh regulator, PMOS: mirror XMN3 (diode otan1), XMN4 (g2), pfet_01v8_lvt
# w=4 l=1; output device XMSN (pfet_01v8_lvt w=40 l=0.5, four fingers of 10);
# vnl's two MOS capacitors (pfet w=10 l=10, vnl to vdd)
set x [chain ly_p1 $xy [list \
    {pl 4 1 1 otan1 vdd otan1 XMN3} {pl 4 1 1 otan1 vdd g2 XMN4} \
    {pl 10 0.5 4 g2 vdd vnh XMSN} {p 1 0.15 1 eni vdd g2 XMEG2} {p 1 0.15 1 eni vdd vpl XMEPL} {p 1 0.15 1 eni vdd vph XMEPH}] 0.6]
set x [caprow ly_p1 p vnl vdd 2 $x]
band LY ly_d1 D vdd {{vdd auto}}
# room for the rails' three resistors, lying along the row
spacer LY ly_res 5.2

# --- beside the NMOS tail rows (region LX): vph's two MOS capacitors (nfet
# w=10 l=10, vph to vss), the rails' resistors XRN, XRP (l=20) and XRH (l=2)
# lying along the row, and the vpl regulator's PMOS input pair in its own
# well (body tp): XMP1 (vplr, to g1), XMP2 (vpl, to otap1), pfet_01v8_lvt w=10 l=0.5
region LX $XC [expr {$XC + $WC - $WT - 1.0}]
band LX lx_d0 D vss {{vss auto}}
strip LX lx_n1 top n
caprow lx_n1 n vph vss 2 $xy
band LX lx_g1 G

# --- top of the left column (region LT): vpl's 12 MOS capacitors (pfet
# w=10 l=10 in inversion, vpl to vdd; the Miller MIM over them), the PMOS
# bias cells (vbt)
region LT 0.0 $XL1
band LT lt_g3 G
strip LT lt_c1 bot p
caprow lt_c1 p vpl vdd 4 $xl
band LT lt_d3 D vdd {{vdd auto}}
strip LT lt_c2 top p
caprow lt_c2 p vpl vdd 4 $xl
band LT lt_g4 G
strip LT lt_c3 bot p
caprow lt_c3 p vpl vdd 4 $xl
band LT lt_d4 D vdd {{vdd auto}}
# the PMOS bias cells (pfet_01v8_lvt w=12 l=2 on vbt): XMPT (the diode),
# XMPSP (vpl), XMPNL (vnl), XMTP (tp), XMTBNS (vbnt), XMPBN (vnhr); three
# rows between dummies
set pbias {}
foreach {nm n d} {XMPSP 16 vpl XMPNL 8 vnl XMTP 4 tp XMPT 4 vbt XMTBNS 4 vbnt XMPBN 2 vnhr} {
    for {set i 0} {$i < $n} {incr i} { lappend pbias [list $nm $d] }
}
set k 0
foreach {i0 i1} {0 12 13 25 26 37} {
    set row [lrange $pbias $i0 $i1]
    set pads [expr {$k % 2 == 0 ? "top" : "bot"}]
    strip LT pb$k $pads p
    set x [expr {$xl + 1.47}]
    foreach c [concat [list {DP vdd}] $row [list {DP vdd}]] {
        lassign $c nm d
        if {$nm eq "DP"} {
            group pb$k pl 12 2 $x vdd {vdd vdd} [list [uname DPB]] ties {{1 0}} nodrop 1
        } elseif {$nm eq "XMPT"} {
            group pb$k pl 12 2 $x vbt {vdd vbt} [list [uname $nm]] ties {{1 0}}
        } else {
            group pb$k pl 12 2 $x vbt [list vdd $d] [list [uname $nm]]
        }
        set x [expr {$x + $CPITCH}]
    }
    if {$pads eq "top"} { band LT pb_g$k G } else { band LT pb_d$k D vdd {{vdd auto}} }
    incr k
}

# nets kept apart: the drive lines (2 um between their tracks where they run
# side by side, two free columns between their metal3 columns); the legs'
# drains never on a track next to a bias line
set DRIVE {guo gud gdo gdd xa xab ya yab}
set COLNEAR $DRIVE
# the PFD's lines and the drive's inner nodes: never on neighbouring tracks
foreach n {up upb dn dnb xa1 xb1 ya1 yb1} { set CLASS($n) logic }
foreach n {sp0 sp1 sp2 sp3 spr sn0 sn1 sn2 sn3 snp} { set CLASS($n) drain }
foreach n {vbp iref vgne vgn0 vgn1 vgn2 vgn3 vgp0 vgp1 vgp2 vgp3 vbnt vbpt vtn0 vtn1 vtn2 vtn3 vtp0 vtp1 vtp2 vtp3} { set CLASS($n) bias }
set APART {{drain bias} {logic logic}}
# columns: the legs' drains at the arrays' left, their gate lines at the right
foreach n {sp0 sp1 sp2 sp3 spr sn0 sn1 sn2 sn3 snp} { lappend HINT_X [list $n C [expr {$XC + 4.0}]] }
foreach n {vgp0 vgp1 vgp2 vgp3 vgn0 vgn1 vgn2 vgn3 iref vgne vbp} { lappend HINT_X [list $n C [expr {$XC + $WC - 4.0}]] }
set NETORDER {guo gud gdo gdd out dump sp0 sp1 sp2 sp3 spr sn0 sn1 sn2 sn3 snp
    vgp0 vgp1 vgp2 vgp3 vtp0 vtp1 vtp2 vtp3 vgn0 vgn1 vgn2 vgn3 vtn0 vtn1 vtn2 vtn3
    vbp vbpt vbnt iref vgne vplr vnhr yh yp yn}
# routing columns
set FP {LB L LM L LT L CNT C C C CPT C LX C LY C R R R2 R RR R}
set FPX(L) [list 0.0 $XC]
set FPX(C) [list $XC [expr {$XC + $WC}]]
set FPX(R) [list [expr {$XC + $WC}] $XR1]
# where a routing column's pieces reach out to a trunk
foreach r {LB LT} { set EXITX($r) 42.4 }
set EXITX(LM) 38.0
set EXITX(C) [expr {$XC + $WC - 4.0}]
foreach r {R R2} { set EXITX($r) [expr {$XR0 + 2.4}] }

set OUTDIR build/layout
if {[info exists env(CP_LAYOUT_DIR)]} { set OUTDIR $env(CP_LAYOUT_DIR) }
# the drive lines' columns in the zone between the drive and the core
set ZCOL [dict create guo [expr {$XC - 2.0}] gud [expr {$XC - 4.4}] gdo [expr {$XC - 7.6}] gdd [expr {$XC - 10.0}]]

foreach it $ITEMS { if {$IT($it,type) eq "strip"} { strip_dims $it } }
collect_terms
set ALLNETS {}
foreach g $GROUPS { foreach n [concat [gget $g gates] [gget $g sds]] { lappend ALLNETS $n } }
set ALLNETS [lsort -unique [concat $ALLNETS vref vrb yp yn yh g1 g2]]

# y of a steering group's pad bar (its metal1), from its strip
proc bar_y {g} {
    global IT
    set s [gget $g strip]
    lassign [strip_edge $s] ye sg
    set d [geo [gget $g t] [gget $g w] [gget $g l]]
    set yp [expr {$ye + $sg * [gget $g w]}]
    set a [expr {$yp + $sg * [dict get $d p0]}]; set b [expr {$yp + $sg * [dict get $d p1]}]
    return [list [min $a $b] [max $a $b]]
}

proc stack_regions {} {
    global REG
    set REG(CNT,y0) 0.0
    set REG(C,y0) [region_height CNT]
    set REG(CPT,y0) [expr {$REG(C,y0) + [region_height C]}]
    set REG(LX,y0) 0.0
    set REG(LY,y0) $REG(CPT,y0)
    set REG(LB,y0) 0.0
    # the drive's line drivers beside the bars: the middle of the band of
    # their outputs (lm_d1) level with the middle of the four bars
    global IT gA gB gAn gBn
    place_y
    set yb {}
    foreach g [list $gA $gB $gAn $gBn] { lappend yb {*}[bar_y $g] }
    set yb [lsort -real $yb]
    set ym [expr {([lindex $yb 0] + [lindex $yb end]) / 2.0}]
    set off 0.0
    foreach it $REG(LM,items) {
        if {$it eq "lm_d1"} { set off [expr {$off + [band_height $it] / 2.0}]; break }
        switch $IT($it,type) { band { set off [expr {$off + [band_height $it]}] } default { set off [expr {$off + $IT($it,h)}] } }
    }
    # (at least 1.5 um above LB: room for the Miller capacitor's stubs)
    set REG(LM,y0) [expr {round([max [expr {[region_height LB] + 1.5}] [expr {$ym - $off}]] * 100.0) / 100.0}]
    set REG(LT,y0) [expr {$REG(LM,y0) + [region_height LM]}]
    # the follower just above the divider's resistors
    set REG(R,y0) 36.0
    set REG(R2,y0) [expr {$REG(R,y0) + [region_height R]}]
}

set MIMS {}        ;# {name w l ox oy top bottom}
set RESS {}        ;# {name l xc yc horizontal netA netB}: netA at the low end
proc specials {} {
    global YTOP ITEMS SPECIAL KEEPOUT MIMS RESS XC WC IT REG ZCOL gA gB gAn gBn gPDC gNRPC XR0 XR1 XRR XL1 CP
    set SPECIAL {}; set KEEPOUT {}; set MIMS {}; set RESS {}
    # the drive lines: each bar's left end, on metal2, over to its column
    foreach g [list $gA $gB $gAn $gBn] net {guo gud gdo gdd} {
        lassign [bar_y $g] a b
        set y [expr {($a + $b) / 2.0}]
        set xc [dict get $ZCOL $net]
        # a landing for the router's metal3 column only (flag 2): no metal2
        # at the bar's level, where the drive's tracks pass
        lappend SPECIAL [list $net LM $y [expr {$xc - 0.45}] [expr {$xc + 0.45}] 2]
    }
    # the reference cascodes' bars (vpl, vnh): their right ends
    foreach g [list $gPDC $gNRPC] net {vpl vnh} {
        lassign [bar_y $g] a b
        set y [expr {($a + $b) / 2.0}]
        lassign [gext $g] xa xb
        lappend SPECIAL [list $net C $y [expr {$xb - 0.6}] [expr {$xb + 0.8}] 0]
    }
    # the Miller capacitors (32 x 32 um, one MIM each, drawn here: the kit's
    # generator stops at 30 um a side) over their rails' MOS capacitors; the
    # dump capacitor (22 x 22 um) over the PMOS main rows nearest the
    # steering rows (its bottom plate, vss, shields the array below it).
    # Each MIM's plates leave upward: the top plate on metal4 to a via3 1.5 um
    # above the cell (metal3 of another net keeps 1.2 um from the bottom
    # plate), then metal3 to a metal2 piece; the bottom plate on its own
    # metal3 to a metal2 piece.
    set y0 [expr {$IT(lb_c1,y0) + 0.3}]
    lappend MIMS [list XCCN 32 32 21.56 [expr {$y0 + 16.2}] vnh g2 LB]
    set y0 [expr {$IT(lt_c1,y0) + 0.3}]
    lappend MIMS [list XCCP 32 32 21.56 [expr {$y0 + 16.2}] vpl g1 LT]
    set y0 [expr {$IT(pm0,y0) + 1.0}]
    lappend MIMS [list XCD 22 22 [expr {$XC + 52.0}] [expr {$y0 + 11.2}] dump vss C]
    # each MIM moved by up to 2 um, in steps of 0.25, until its stubs' metal2
    # pieces clear every band (metal2 tracks) they would cross
    set M2 {}
    foreach m $MIMS {
        lassign $m nm w l ox oy top bot reg
        set done 0
        foreach d {0 -0.25 0.25 -0.5 0.5 -0.75 0.75 -1 1 -1.25 1.25 -1.5 1.5 -1.75 1.75 -2 2} {
            set yp [expr {$oy + $d + $l / 2.0 + 0.2 + 2.2}]
            set ok 1
            # clear of the supply straps (metal4) at the cell's bottom and top
            if {$oy + $d - $l / 2.0 - 0.2 < 1.4 || $yp + 0.6 > $YTOP - 1.4} { set ok 0 }
            foreach b $ITEMS {
                if {$IT($b,type) ne "band"} continue
                if {$IT($b,x1) < $ox - $w / 2.0 - 1.0 || $IT($b,x0) > $ox + $w / 2.0 + 1.0} continue
                if {$yp + 0.6 > $IT($b,y0) && $yp - 0.6 < $IT($b,y1)} { set ok 0; break }
            }
            if {$ok} { lappend M2 [lreplace $m 4 4 [expr {$oy + $d}]]; set done 1; break }
        }
        if {!$done} { error "MIM $nm: no place for its stubs" }
    }
    set MIMS $M2
    foreach m $MIMS {
        lassign $m nm w l ox oy top bot reg
        set x1 [expr {$ox - $w / 2.0 - 0.93}]; set x2 [expr {$ox + $w / 2.0 + 0.93}]
        set y1 [expr {$oy - $l / 2.0 - 0.2}]; set y2 [expr {$oy + $l / 2.0 + 0.2}]
        lappend KEEPOUT [list m3 [expr {$x1 - 1.2}] [expr {$y1 - 1.2}] [expr {$x2 + 1.2}] [expr {$y2 + 1.2}] {}]
        lappend KEEPOUT [list m4 [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}] {}]
        set yp [expr {$y2 + 2.2}]
        # the stubs on routing columns: the router's column from each piece
        # is the stub's own metal3
        set xt [expr {round(($ox - $w / 4.0) / $CP) * $CP}]; set xb [expr {round(($ox + $w / 4.0) / $CP) * $CP}]
        lappend KEEPOUT [list m3 [expr {$xt - 0.8}] $y2 [expr {$xt + 0.8}] [expr {$yp + 0.5}] [list $top]]
        lappend KEEPOUT [list m4 [expr {$xt - 0.6}] $y2 [expr {$xt + 0.6}] [expr {$yp + 0.3}] [list $top]]
        lappend KEEPOUT [list m3 [expr {$xb - 0.8}] $y2 [expr {$xb + 0.8}] [expr {$yp + 0.5}] [list $bot]]
        lappend SPECIAL [list $bot $reg $yp [expr {$xb - 0.3}] [expr {$xb + 0.3}] 0]
        lappend SPECIAL [list $top $reg $yp [expr {$xt - 0.3}] [expr {$xt + 0.3}] 0]
    }
    # resistors: the divider's two (l = 50) each as two upright halves of
    # l = 25 in series (XRT1 XRT2, XRB1 XRB2; the sign-off joins series
    # resistors), side by side below the follower in the right column, from
    # the left XRB2 (top vrb) XRB1 (top vref) XRT2 (top vref) XRT1 (top vdd,
    # on metal2 to the column's vdd power column); each pair's bottoms joined
    # on metal2. The rails' three lie along the top of the regulators (region
    # LY), their supply ends on the core's left power columns.
    set yc 20.0
    set ht [expr {$yc + 13.55}]; set hb [expr {$yc - 13.55}]
    set x0 [expr {$XR0 + 1.6}]
    foreach nm {XRB2 XRB1 XRT2 XRT1} i {0 1 2 3} { lappend RESS [list $nm 25 [expr {$x0 + 2.0 * $i}] $yc 0 - -] }
    lappend SPECIAL [list vrb R $ht [expr {$x0 - 0.3}] [expr {$x0 + 0.3}] 0]
    lappend SPECIAL [list vref R $ht [expr {$x0 + 2.0 - 0.3}] [expr {$x0 + 4.0 + 0.3}] 0]
    set xv [expr {round(($XR0 + 12.0) / $CP) * $CP + $CP}]
    lappend SPECIAL [list vdd R $ht [expr {$x0 + 6.0 - 0.3}] [expr {$xv + 0.4}] 0]
    lappend SPECIAL [list xrb_m R $hb [expr {$x0 - 0.3}] [expr {$x0 + 2.0 + 0.3}] 0]
    lappend SPECIAL [list xrt_m R $hb [expr {$x0 + 4.0 - 0.3}] [expr {$x0 + 6.0 + 0.3}] 0]
    set y0 [expr {$IT(ly_res,y0) + 0.8}]
    foreach {nm l na nb dy xp} [list XRN 20 vss yn 0.0 1.6 XRP 20 vdd yp 1.6 2.4 XRH 2 vdd yh 3.2 2.4] {
        set xa [expr {round(($XC + $xp) / $CP) * $CP}]
        set xc [expr {$xa + $l / 2.0 + 1.05}]
        set yc [expr {$y0 + $dy}]
        lappend RESS [list $nm $l $xc $yc 1 $na $nb]
        lappend SPECIAL [list $na LY $yc [expr {$xa - 0.4}] [expr {$xa + 0.4}] 0]
        lappend SPECIAL [list $nb LY $yc [expr {$xc + $l / 2.0 + 0.65}] [expr {$xc + $l / 2.0 + 3.0}] 0]
    }
    # no metal3 over the output rows but for out's own nets, the legs'
    # drains and the supplies; at the rows' right end, past the cascodes,
    # the static nets that must cross from one half to the other
    set ya $IT(rAn,y0); set yb $IT(rAp,y1)
    lappend KEEPOUT [list m3 $XC $ya [expr {$XC + 64.0}] $yb {out vdd vss sp0 sp1 sp2 sp3 sn0 sn1 sn2 sn3}]
    global DRIVE ALLNETS
    set ok {}
    foreach n $ALLNETS { if {[lsearch -exact $DRIVE $n] < 0} { lappend ok $n } }
    lappend KEEPOUT [list m3 [expr {$XC + 64.0}] $ya [expr {$XC + $WC}] $yb $ok]
    # no metal4 over the steering rows; over the drive, none for the drive lines
    lappend KEEPOUT [list m4 $XC $IT(rBn,y0) [expr {$XC + $WC}] $IT(rBp,y1) {}]
    lappend KEEPOUT [list m4 0 $REG(LM,y0) $XC [expr {$REG(LM,y0) + [region_height LM]}] $ok]
}

proc power_plan {} {
    global POWERCOLS POWERSTRAPS XC WC XR0 XR1 XL1 YTOP CP XRR
    set POWERCOLS {}
    set xs {}
    foreach x [list 43.2 [expr {$XC + 1.6}] [expr {$XC + 30.4}] [expr {$XC + 70.4}] [expr {$XC + $WC - 2.8}] [expr {$XR0 + 12.0}] [expr {$XRR - 1.6}]] {
        lappend xs [expr {round($x / $CP) * $CP}]
    }
    foreach x $xs {
        lappend POWERCOLS [list vss $x 0.2 [expr {$YTOP - 0.2}]]
        lappend POWERCOLS [list vdd [expr {$x + $CP}] 0.2 [expr {$YTOP - 0.2}]]
    }
    # the dump capacitor's bottom plate (metal3, vss): a vss column from the
    # output band's vss track up into the plate's middle
    global MIMS IT
    foreach m $MIMS {
        lassign $m nm w l ox oy top bot
        if {$nm ne "XCD"} continue
        set k [slot_of OUT vss]
        set ys [lindex $IT(OUT,ys) $k]
        lappend POWERCOLS [list vss [expr {round($ox / $CP) * $CP}] [expr {$ys - 0.2}] $oy]
    }
    set POWERSTRAPS [list [list vss 0.5 0.0 $XR1] [list vdd [expr {$YTOP - 0.5}] 0.0 $XR1]]
}

# pack, place, route; lengthen tracks where the router asks, and again
for {set pass 0} {$pass < 8} {incr pass} {
    foreach it $ITEMS { if {$IT($it,type) eq "band"} { pack_band $it } }
    stack_regions
    place_y
    set YTOP 0.0
    foreach r $REGIONS { set YTOP [max $YTOP $REG($r,y1)] }
    set YTOP [expr {$YTOP + 0.5}]
    set YMAX $YTOP
    specials
    power_plan
    array unset OCC3
    reserve_power
    set n0 [llength $EXTEND]
    set fails [route_all]
    # supply pieces that no supply column crosses: lengthen each toward the
    # nearest column of its net (next pass)
    foreach pc [all_pieces] {
        lassign $pc net reg y a z b k bn
        if {$net ne "vdd" && $net ne "vss"} continue
        if {$b eq "special"} continue
        set hit 0; set best ""; set bd 1e9
        foreach pcol $POWERCOLS {
            lassign $pcol pn x ya yb
            if {$pn ne $net || $y < $ya || $y > $yb} continue
            if {$x >= $a + 0.2 && $x <= $z - 0.2} { set hit 1; break }
            if {$x < $IT($b,x0) + 0.6 || $x > $IT($b,x1) - 0.6} continue
            set d [expr {$x < $a ? $a - $x : $x - $z}]
            if {$d < $bd} { set bd $d; set best $x }
        }
        if {$hit || $best eq ""} continue
        if {[piece_reach $pc $best]} {
            lappend EXTEND [list $b $bn [expr {$best < $a ? $best - 0.4 : $best + 0.4}]]
            lappend fails "$net: piece in $b at y [format %.2f $y] lengthened to the column at $best"
        } else {
            lappend fails "$net: piece in $b at y [format %.2f $y] reaches no supply column"
        }
    }
    puts "regions: [lmap r $REGIONS {format {%s %.1f-%.1f} $r $REG($r,y0) $REG($r,y1)}]"
    puts "pass $pass: [llength $fails] unrouted, [expr {[llength $EXTEND] - $n0}] tracks to lengthen"
    foreach f $fails { puts "  $f" }
    if {$fails eq ""} break
    if {[llength $EXTEND] == $n0} { break }
}
if {$fails ne ""} { foreach f $fails { puts "UNROUTED $f" } ; error "routing failed" }

# ---------------------------------------------------------------- draw
proc draw_specials {} {
    global CP SPECIAL MIMS RESS gA gB gAn gBn gPDC gNRPC XC
    foreach pc $SPECIAL {
        lassign $pc net reg y a z ext
        if {$ext == 2} continue
        rect m2 $a [expr {$y - 0.13}] $z [expr {$y + 0.13}]
    }
    # the drive bars: on metal1 to the core's edge, a via1 to their pieces
    # the drive bars: on metal1 to the core's edge, up to metal4 there, on
    # metal4 over the zone to the line's column, down to its pad
    global ZCOL
    foreach g [list $gA $gB $gAn $gBn] net {guo gud gdo gdd} {
        lassign [bar_y $g] a b
        set y [expr {($a + $b) / 2.0}]
        set d [geo [gget $g t] [gget $g w] [gget $g l]]
        set x0 [expr {[gget $g x0] - [dict get $d pw]}]
        rect m1 [expr {$XC + 0.35}] $a $x0 $b
        set xe [expr {$XC + 0.6}]
        via1_at $xe $y
        via2_at $xe $y
        via3_at $xe $y
        set xc [dict get $ZCOL $net]
        rect m4 [expr {$xc - 0.25}] [expr {$y - 0.15}] [expr {$xe + 0.25}] [expr {$y + 0.15}]
        via3_at $xc $y
    }
    foreach g [list $gPDC $gNRPC] {
        lassign [bar_y $g] a b
        lassign [gext $g] xa xb
        set d [geo [gget $g t] [gget $g w] [gget $g l]]
        set xe [expr {$xb - [dict get $d hx] + [dict get $d pw]}]
        rect m1 [expr {$xe - 0.3}] $a [expr {$xb + 0.6}] $b
        via1_at [expr {$xb + 0.45}] [expr {($a + $b) / 2.0}]
    }
    # MIMs: drawn in place (capm over the metal3 bottom plate, its top-plate
    # contact under metal4, the bottom plate's via3 strip at the right edge,
    # as the kit's generator draws them); the top plate up on metal4, the
    # bottom plate up on metal3
    foreach m $MIMS {
        lassign $m nm w l ox oy top bot reg
        set X0 [expr {$ox - $w / 2.0 - 0.73}]; set X1 [expr {$X0 + $w}]
        set Y0 [expr {$oy - $l / 2.0}]; set Y1 [expr {$Y0 + $l}]
        rect m3 [expr {$X0 - 0.2}] [expr {$Y0 - 0.2}] [expr {$X1 + 1.66}] [expr {$Y1 + 0.2}]
        rect mimcap $X0 $Y0 $X1 $Y1
        rect mimcapcontact [expr {$X0 + 0.2}] [expr {$Y0 + 0.2}] [expr {$X1 - 0.2}] [expr {$Y1 - 0.2}]
        rect m4 [expr {$X0 + 0.195}] [expr {$Y0 + 0.195}] [expr {$X1 - 0.195}] [expr {$Y1 - 0.195}]
        rect via3 [expr {$X1 + 1.16}] [expr {$Y0 - 0.06}] [expr {$X1 + 1.48}] [expr {$Y1 + 0.06}]
        rect m4 [expr {$X1 + 1.08}] [expr {$Y0 - 0.14}] [expr {$X1 + 1.56}] [expr {$Y1 + 0.14}]
        set y2 [expr {$oy + $l / 2.0 + 0.2}]
        set yp [expr {$y2 + 2.2}]
        set yv [expr {$y2 + 1.5}]
        set xt [expr {round(($ox - $w / 4.0) / $CP) * $CP}]
        rect m4 [expr {$xt - 0.3}] [expr {$y2 - 1.5}] [expr {$xt + 0.3}] [expr {$yv + 0.25}]
        via3_at $xt $yv
        rect m3 [expr {$xt - 0.25}] $yv [expr {$xt + 0.25}] $yp
        via2_at $xt $yp
        set xb [expr {round(($ox + $w / 4.0) / $CP) * $CP}]
        rect m3 [expr {$xb - 0.3}] [expr {$y2 - 0.5}] [expr {$xb + 0.3}] [expr {$yp + 0.2}]
        via2_at $xb $yp
    }
    # resistors
    foreach r $RESS {
        lassign $r nm l xc yc hor na nb
        set h [expr {$l / 2.0 + 2.08}]
        if {$hor} {
            # drawn upright, turned about its lower left corner
            box [sn $xc]um [sn $yc]um [sn $xc]um [sn $yc]um
            magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $nm w 0.35 l $l guard 0
            select cell $nm
            rotate 90
            set bb [box values]
            set cx [expr {([lindex $bb 0] + [lindex $bb 2]) / 400.0}]
            set cy [expr {([lindex $bb 1] + [lindex $bb 3]) / 400.0}]
            set dx [expr {$xc - $cx}]; set dy [expr {$yc - $cy}]
            if {$dx >= 0} { move e [sn $dx]um } else { move w [sn [expr {-$dx}]]um }
            if {$dy >= 0} { move n [sn $dy]um } else { move s [sn [expr {-$dy}]]um }
            select clear
            foreach sx {-1 1} { via1_at [expr {$xc + $sx * ($l / 2.0 + 1.05)}] $yc }
        } else {
            box [sn [expr {$xc - 0.175}]]um [sn [expr {$yc - $h}]]um [sn [expr {$xc - 0.175}]]um [sn [expr {$yc - $h}]]um
            magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $nm w 0.35 l $l guard 0
            select clear
            foreach sy {-1 1} { via1_at $xc [expr {$yc + $sy * ($l / 2.0 + 1.05)}] }
        }
    }
}
# ports: one label a net, on a metal2 piece of the net (the supplies on a
# metal3 column)
set PORTS {up upb dn dnb icp0 icp1 icp2 icp3 cal_hold iref out en vdd vss}
proc draw_ports {} {
    global PORTS POWERCOLS
    set P [all_pieces]
    set i 0
    foreach n $PORTS {
        incr i
        set done 0
        if {$n eq "vdd" || $n eq "vss"} {
            foreach pc $POWERCOLS {
                lassign $pc net x ya yb
                if {$net ne $n} continue
                set y [expr {($ya + $yb) / 2.0}]
                box [sn [expr {$x - 0.1}]]um [sn [expr {$y - 0.1}]]um [sn [expr {$x + 0.1}]]um [sn [expr {$y + 0.1}]]um
                label $n c metal3
                port make $i
                set done 1
                break
            }
        } else {
            foreach pc $P {
                lassign $pc net reg y a z
                if {$net ne $n} continue
                set x [expr {($a + $z) / 2.0}]
                box [sn [expr {$x - 0.05}]]um [sn [expr {$y - 0.05}]]um [sn [expr {$x + 0.05}]]um [sn [expr {$y + 0.05}]]um
                label $n c metal2
                port make $i
                set done 1
                break
            }
        }
        if {!$done} { error "port $n has no metal" }
    }
}

set here [pwd]
file mkdir $OUTDIR
cd $OUTDIR
cellname rename (UNNAMED) cp
load cp
snap internal
drc off
draw_groups
draw_terms
draw_bands
draw_routes
draw_wells
draw_specials
draw_ports

# the cell map: every mirror-array cell with its group, row and centre
set f [open cp_cells.json w]
puts $f "\{\"cells\": \["
set first 1
foreach c $CELLMAP {
    lassign $c nm kind row col x y t w l
    if {!$first} { puts $f "," }
    set first 0
    puts -nonewline $f [format {  {"name": "%s", "kind": "%s", "row": "%s", "col": %d, "x": %.4f, "y": %.4f, "model": "%s", "w": %s, "l": %s}} $nm $kind $row $col $x $y $MODEL($t) $w $l]
}
puts $f "\n\]\}"
close $f

# the arrays' centroids, measured from the placement (cell centres)
array unset CEN
foreach c $CELLMAP {
    lassign $c nm kind row col x y
    set k "[string range $row 0 1] $kind"
    lappend CEN($k) [list $x $y]
}
foreach k [lsort [array names CEN]] {
    set sx 0.0; set sy 0.0
    foreach p $CEN($k) { set sx [expr {$sx + [lindex $p 0]}]; set sy [expr {$sy + [lindex $p 1]}] }
    set n [llength $CEN($k)]
    puts [format "centroid %-5s %3d cells  x %.3f  y %.3f" $k $n [expr {$sx / $n}] [expr {$sy / $n}]]
}
select top cell
set bb [box values]
set wum [expr {([lindex $bb 2] - [lindex $bb 0]) * 0.005}]
set hum [expr {([lindex $bb 3] - [lindex $bb 1]) * 0.005}]
puts [format "cp: %.2f x %.2f um, area %.0f um2" $wum $hum [expr {$wum * $hum}]]
writeall force
gds write cp.gds
cd $here
quit -noprompt
