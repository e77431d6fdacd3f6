# cp: layout of the Slorq charge pump with its bias mirrors (SKY130, Magic)
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cp.tcl
# Writes build/layout/cp.mag (with the generated device cells beside it) and
# build/layout/cp.gds; layout/cp_ext.tcl then extracts the netlist that the
# pump bench simulates. Every device of analog/cp.spice is a kit generator
# (magic::gencell); wires and labels are drawn by explicit coordinates below.
#
# Floorplan (bottom to top), every row one polarity, every row with its own
# substrate or well tap strip along its bottom edge (p+ to vss under NMOS rows,
# n+ to the row's well net under PMOS rows), so wells and substrate are tied
# inside the cell next to every device:
#   NMOS mirror array: tail rows t0 t1, main rows m0..m4, tail rows t2 t3
#   NMOS follower (input pair XMA1/XMA2 interleaved ABBA, mirror XMB3/XMB4)
#   hold divider XRT, XRB (res_high_po, laid horizontally) and XMNF, beside
#     the follower; the 1 pF dump capacitor XCD to the right of these rows
#   NMOS logic (enable, hold, per-bit gate-line switches), NMOS drivers,
#   NMOS steering switches and hold gates         | next to the output node
#   PMOS steering switches and hold gates          | out, on both sides
#   PMOS drivers, PMOS logic, PMOS follower load XMA3/XMA4,
#   PMOS input pair XMB1/XMB2 in its own well (body tb, spaced 1.7 um),
#   PMOS mirror array: tail rows t0 t1, main rows m0..m6, tail rows t2 t3.
#
# Wiring: in each row, a gate is taken up on metal1 to a metal2 track above
# the devices, a source or drain down on metal1 to a metal2 track below them;
# each track belongs to one net. Nets that have more than one track (and
# every port) are joined by a vertical metal3 strap in the channel at the
# left of the rows, one strap a net; straps whose spans lie 1.5 um apart or
# more share a column. Ports are labelled on their metal3 strap in the top
# cell; no other net is labelled.
#
# Matching: the mirror unit cells (nfet_01v8 w=3 l=2, pfet_01v8_lvt w=12 l=2)
# of one polarity are one array at one pitch. NMOS main rows: the reference
# diode XMND (R, 4 cells), the PMOS-reference leg XMNRP (P, 16 cells) and the
# binary legs XMNL0..3 (0..3: 5, 10, 20, 40 cells) are placed in point-
# symmetric pairs about the centre cell (row m2, column 10), which holds the
# odd cell of XMNL0; so every leg's centroid lies on the reference's, at the
# array's centre. PMOS main rows: the reference diode XMPD (R, 16 cells) and
# XMPL0..3 likewise about row m3, column 7. The pairs are dealt out so that
# each leg gets cells near and far from the centre (every leg sees the same
# mean gradient). Tail cells of the follower (XMTA*, w=1.5 l=1; XMTB*, w=6
# l=1) fill two rows below and two above the main rows, in point-symmetric
# pairs about the same centre; their two 5-cell groups (base B and bit 0, a)
# each have one cell left over, placed as the pair nearest the centre, so
# their centroids lie within half a pitch of it. Dummies (D, gate, source and
# drain on the rail) close every array row at both ends. Every row of one
# kind (main or tail, NMOS or PMOS) carries the same tracks, used or not, so
# the rows of a kind have one height and the centroids are geometric ones.
# The follower input pairs are interleaved ABBA in one row.
#
# Shielding: the output node out has tracks only in the two switch rows,
# which sit next to each other, and its channel strap stands between the vss
# and the vdd strap, at the channel's edge next to the rows; the switch
# drives guo/gud/gdo/gdd are on the gate tracks above the devices, the
# switches' out on the source/drain tracks below them, so the drives never
# run beside out (the device row lies between). The drives' own straps are short local ones over
# the first devices of the driver and switch rows (the switches are the first
# devices of their rows), not in the channel: a channel strap and its tracks
# added about 40 fF to each drive and the drawn pump's lock-like net charge
# grew from 0.95 to 18 fC at typical; with local straps the drives carry about
# 20 fF each.
#
# Area: 125.75 x 488.07 um, 61,400 um2 (bounding box; printed again at the
# end of each build). Most of it is the metal3 channel (37 um wide: the bias
# lines run from the logic in the middle to both arrays) and the room right
# of the short logic rows; the arrays take about 16,000 um2.

set here [pwd]
file mkdir build/layout
cd build/layout

cellname rename (UNNAMED) cp
load cp
snap internal
drc off

# ---------------------------------------------------------------- helpers
proc sn {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc rect {layer x1 y1 x2 y2} {
    box [sn $x1]um [sn $y1]um [sn $x2]um [sn $y2]um
    paint $layer
}
proc max {a b} { expr {$a > $b ? $a : $b} }
proc min {a b} { expr {$a < $b ? $a : $b} }

set TP 0.5     ;# track pitch
set TH 0.13    ;# half height of a metal2 track
set SP 0.8     ;# strap pitch

# device models and unit cells
array set MODEL {
  n   sky130_fd_pr__nfet_01v8     nl  sky130_fd_pr__nfet_01v8_lvt
  p   sky130_fd_pr__pfet_01v8     pl  sky130_fd_pr__pfet_01v8_lvt
  r   sky130_fd_pr__res_high_po_0p35
}

# ---------------------------------------------------------------- netlist by rows
# A device: {name type w l drain gate source}  (source on the left)
# A resistor: {name r 0 l a {} b}
# A row: {name polarity well spacebefore devices pitch}
#   pitch 0: packed with 0.8 um between diffusions; else a fixed slot pitch.

set rows {}

# NMOS mirror array maps: top line is the upper row. D dummy.
set nmain {
  "3 3 3 1 2 3 P 3 3 R 2 P 3 1 3 P 2 2 2"
  "P 3 0 3 3 2 3 2 1 P 3 3 P 1 2 P 3 P 3"
  "1 R 3 2 3 0 3 2 3 0 3 2 3 0 3 2 3 R 1"
  "3 P 3 P 2 1 P 3 3 P 1 2 3 2 3 3 0 3 P"
  "2 2 2 P 3 1 3 P 2 R 3 3 P 3 2 1 3 3 3"
}
set tails {
  "d d c b d d d b B d c d d c c c d a c c"
  "d d B c d d c d d d a c b a d b d d d b"
  "b d d d b d a b c B d d d c d d c B d d"
  "c c a d c c c d d c d B b d d d b c d d"
}
# pmain: XMPD (R) and XMPL0..3 about the centre (row 3, column 6 of 13)
set pmain {
  "3 R 3 R 1 2 3 3 R 3 2 3 2"
  "1 2 2 2 2 1 2 3 3 R 3 0 3"
  "3 1 3 3 2 1 R 3 3 R R 3 3"
  "R 3 0 3 2 3 0 3 2 3 0 3 R"
  "3 3 R R 3 3 R 1 2 3 3 1 3"
  "3 0 3 R 3 3 2 1 2 2 2 2 1"
  "2 3 2 3 R 3 3 2 1 R 3 R 3"
}

set cnt(x) 0
proc uname {base} {
    global cnt
    if {![info exists cnt($base)]} { set cnt($base) 0 }
    incr cnt($base)
    return "${base}_$cnt($base)"
}

# one array row from a map line: pol n or p, main or tail
proc arow {pol kind line} {
    set devs {}
    if {$pol eq "n"} {
        if {$kind eq "main"} {
            set dum [list [uname DN] n 3 2 vss vss vss]
        } else {
            set dum [list [uname DN] n 1.5 1 vss vss vss]
        }
    } else {
        if {$kind eq "main"} {
            set dum [list [uname DP] pl 12 2 vdd vdd vdd]
        } else {
            set dum [list [uname DP] pl 6 1 vdd vdd vdd]
        }
    }
    lappend devs $dum
    foreach c [split [string map {" " ""} $line] ""] {
        if {$pol eq "n" && $kind eq "main"} {
            switch $c {
                R {set d [list [uname XMND] n 3 2 iref iref vss]}
                P {set d [list [uname XMNRP] n 2.92 2 vbp vgne vss]}
                default {set d [list [uname XMNL$c] n 3 2 sn vgn$c vss]}
            }
        } elseif {$pol eq "n"} {
            switch $c {
                B {set d [list [uname XMTA] n 1.5 1 ta vgne vss]}
                a {set d [list [uname XMTA0] n 1.5 1 ta vgn0 vss]}
                b {set d [list [uname XMTA1] n 1.5 1 ta vgn1 vss]}
                c {set d [list [uname XMTA2] n 1.5 1 ta vgn2 vss]}
                d {set d [list [uname XMTA3] n 1.5 1 ta vgn3 vss]}
            }
        } elseif {$kind eq "main"} {
            switch $c {
                R {set d [list [uname XMPD] pl 12 2 vbp vbp vdd]}
                default {set d [list [uname XMPL$c] pl 12 2 sp vgp$c vdd]}
            }
        } else {
            switch $c {
                B {set d [list [uname XMTB] pl 6 1 tb vbp vdd]}
                a {set d [list [uname XMTB0] pl 6 1 tb vgp0 vdd]}
                b {set d [list [uname XMTB1] pl 6 1 tb vgp1 vdd]}
                c {set d [list [uname XMTB2] pl 6 1 tb vgp2 vdd]}
                d {set d [list [uname XMTB3] pl 6 1 tb vgp3 vdd]}
            }
        }
        lappend devs $d
    }
    set dum [lreplace $dum 0 0 [uname [string range [lindex $dum 0] 0 1]]]
    lappend devs $dum
    return $devs
}

# NMOS array, bottom to top: tails rows 0,1 ; main rows 0..4 ; tails rows 2,3
set tl [lreverse $tails]
set nm [lreverse $nmain]
set pm [lreverse $pmain]
lappend rows [list nt0 n vss 0 [arow n tail [lindex $tl 0]] 3.0]
lappend rows [list nt1 n vss 0 [arow n tail [lindex $tl 1]] 3.0]
for {set i 0} {$i < 5} {incr i} {
    lappend rows [list nm$i n vss 0 [arow n main [lindex $nm $i]] 3.0]
}
lappend rows [list nt2 n vss 0 [arow n tail [lindex $tl 2]] 3.0]
lappend rows [list nt3 n vss 0 [arow n tail [lindex $tl 3]] 3.0]

# NMOS follower: input pair ABBA, then the PMOS-input OTA's NMOS mirror
set d {}
foreach c [split "ABBAABBAABBAABBA" ""] {
    if {$c eq "A"} {
        lappend d [list [uname XMA1] nl 5 0.5 am inp ta]
    } else {
        lappend d [list [uname XMA2] nl 5 0.5 dump dump ta]
    }
}
foreach c [split "34433443" ""] {
    if {$c eq "3"} {
        lappend d [list [uname XMB3] n 5 0.5 bm bm vss]
    } else {
        lappend d [list [uname XMB4] n 5 0.5 dump bm vss]
    }
}
lappend rows [list nfol n vss 0 $d 0]

# hold divider: vdd - XRT - vref - XRB - vrb - XMNF - vss
lappend rows [list nres1 n vss 0 [list \
    {XRT r 0.35 50 vdd {} vref} \
    {XMNF n 10 0.15 vss hold vrb}] 0]
lappend rows [list nres2 n vss 0 [list {XRB r 0.35 50 vref {} vrb}] 0]

# NMOS logic: enable, calibration-hold logic, the bias gates of vgne
lappend rows [list nlog1 n vss 0 {
    {XMNI1 n 1 0.15 enb en vss}
    {XMNI2 n 1 0.15 eni enb vss}
    {XMNI3 n 1 0.15 calb cal_hold vss}
    {XMNR1 n 1 0.15 run enb vss}
    {XMNR2 n 1 0.15 run cal_hold vss}
    {XMNI4 n 1 0.15 runb run vss}
    {XMNH1 n 1 0.15 hold enb vss}
    {XMNH2 n 1 0.15 hold calb vss}
    {XMNI5 n 1 0.15 holdb hold vss}
    {XMTNE n 1 0.15 vgne eni iref}
    {XMPDE n 1 0.15 vgne enb vss}
} 0]
# per bit: NAND(icp_k, en), inverter, NMOS halves of the gate-line switches
foreach pair {{0 1} {2 3}} {
    set d {}
    foreach k $pair {
        lappend d [list XMNB${k}b n 1 0.15 vss en nb$k]
        lappend d [list XMNB${k}a n 1 0.15 onb$k icp$k nb$k]
        lappend d [list XMNB${k}c n 1 0.15 on$k onb$k vss]
        lappend d [list XMTN${k}n n 1 0.15 vgn$k on$k iref]
        lappend d [list XMKN$k n 1 0.15 vgn$k onb$k vss]
        lappend d [list XMTP${k}n n 1 0.15 vgp$k on$k vbp]
    }
    lappend rows [list nlog[expr {[lindex $pair 0] / 2 + 2}] n vss 0 $d 0]
}
# NMOS halves of the switch drivers
lappend rows [list ndrv n vss 0 {
    {XMNU2 n 5 0.15 nu1 run vss}
    {XMNU1 n 5 0.15 nu1 up guo}
    {XMNV1 n 2 0.15 gud upb vss}
    {XMNV2 n 2 0.15 gud runb vss}
    {XMNW1 n 2 0.15 gdo dnb vss}
    {XMNW2 n 2 0.15 gdo runb vss}
    {XMNX1 n 5 0.15 gdd dn nx1}
    {XMNX2 n 5 0.15 vss run nx1}
} 0]
# NMOS steering switches next to out, NMOS hold gates
lappend rows [list nsw n vss 0 {
    {XMNSD nl 5 0.15 dump gdd sn}
    {XMNSO nl 5 0.15 out gdo sn}
    {XMG3n nl 10 0.15 dump hold out}
    {XMG1n nl 1 0.15 inp holdb out}
    {XMG2n n 1 0.15 inp hold vref}
} 0]
# PMOS steering switches and hold gates
lappend rows [list psw p vdd 0 {
    {XMPSD pl 20 0.35 dump gud sp}
    {XMPSO pl 20 0.35 out guo sp}
    {XMG3p pl 20 0.35 dump holdb out}
    {XMG1p pl 1 0.35 inp hold out}
    {XMG2p p 1 0.15 inp holdb vref}
} 0]
lappend rows [list pdrv p vdd 0 {
    {XMPU1 p 5 0.15 guo up vdd}
    {XMPU2 p 5 0.15 guo run vdd}
    {XMPV2 p 9 0.15 nv1 runb vdd}
    {XMPV1 p 9 0.15 nv1 upb gud}
    {XMPW2 p 9 0.15 nw1 runb vdd}
    {XMPW1 p 9 0.15 nw1 dnb gdo}
    {XMPX1 p 5 0.15 gdd dn vdd}
    {XMPX2 p 5 0.15 gdd run vdd}
} 0]
foreach pair {{2 3} {0 1}} {
    set d {}
    foreach k $pair {
        lappend d [list XMPB${k}a p 1 0.15 onb$k icp$k vdd]
        lappend d [list XMPB${k}b p 1 0.15 onb$k en vdd]
        lappend d [list XMPB${k}c p 2 0.15 on$k onb$k vdd]
        lappend d [list XMTN${k}p pl 1 0.35 vgn$k onb$k iref]
        lappend d [list XMTP${k}p pl 1 0.35 vgp$k onb$k vbp]
        lappend d [list XMKP$k p 1 0.15 vgp$k on$k vdd]
    }
    lappend rows [list plog[expr {[lindex $pair 0] / 2 + 2}] p vdd 0 $d 0]
}
lappend rows [list plog1 p vdd 0 {
    {XMPI1 p 2 0.15 enb en vdd}
    {XMPI2 p 2 0.15 eni enb vdd}
    {XMPI3 p 2 0.15 calb cal_hold vdd}
    {XMPR1 p 2 0.15 nr1 enb vdd}
    {XMPR2 p 2 0.15 nr1 cal_hold run}
    {XMPI4 p 2 0.15 runb run vdd}
    {XMPH1 p 2 0.15 nh1 enb vdd}
    {XMPH2 p 2 0.15 nh1 calb hold}
    {XMPI5 p 2 0.15 holdb hold vdd}
    {XMTPE pl 1 0.35 vgne enb iref}
    {XMPUE p 1 0.15 vbp eni vdd}
} 0]
# PMOS follower load (NMOS-input OTA's mirror), interleaved
set d {}
foreach c [split "344334433443" ""] {
    if {$c eq "3"} {
        lappend d [list [uname XMA3] pl 10 0.5 am am vdd]
    } else {
        lappend d [list [uname XMA4] pl 10 0.5 dump am vdd]
    }
}
lappend rows [list pfol p vdd 0 $d 0]
# PMOS input pair in its own well (body tb), ABBA
set d {}
foreach c [split "ABBAABBAABBAABBA" ""] {
    if {$c eq "A"} {
        lappend d [list [uname XMB1] pl 10 0.5 bm inp tb]
    } else {
        lappend d [list [uname XMB2] pl 10 0.5 dump dump tb]
    }
}
lappend rows [list ptb p tb 1.7 $d 0]
# PMOS array, bottom to top
lappend rows [list pt0 p vdd 1.0 [arow p tail [lindex $tl 0]] 3.3]
lappend rows [list pt1 p vdd 0 [arow p tail [lindex $tl 1]] 3.3]
for {set i 0} {$i < 7} {incr i} {
    lappend rows [list pm$i p vdd 0 [arow p main [lindex $pm $i]] 3.3]
}
lappend rows [list pt2 p vdd 0 [arow p tail [lindex $tl 2]] 3.3]
lappend rows [list pt3 p vdd 0 [arow p tail [lindex $tl 3]] 3.3]

set ports {up upb dn dnb icp0 icp1 icp2 icp3 cal_hold iref out en vdd vss}

# ---------------------------------------------------------------- tracks
# For each row: bottom tracks (source/drain nets, the row's body net first,
# lowest, next to the tap strip), top tracks (gate nets).
array set ATRK {
    nt,b {vss ta}            nt,t {vss vgne vgn0 vgn1 vgn2 vgn3}
    nm,b {vss iref vbp sn}   nm,t {vss iref vgne vgn0 vgn1 vgn2 vgn3}
    pt,b {vdd tb}            pt,t {vdd vbp vgp0 vgp1 vgp2 vgp3}
    pm,b {vdd vbp sp}        pm,t {vdd vbp vgp0 vgp1 vgp2 vgp3}
}
set nrow [llength $rows]
for {set r 0} {$r < $nrow} {incr r} {
    lassign [lindex $rows $r] name pol well sp devs pitch
    set bt [list $well]
    set tt {}
    foreach dv $devs {
        lassign $dv nm ty w l dn g s
        foreach n [list $s $dn] { if {[lsearch -exact $bt $n] < 0} { lappend bt $n } }
        if {$ty ne "r" && [lsearch -exact $tt $g] < 0} { lappend tt $g }
    }
    set UB($r) $bt
    set UT($r) $tt
    if {$pitch > 0} {
        # array rows keep every track of their kind, used or not, so that
        # all rows of a kind have one height and the array stays symmetric
        set k [string range $name 0 1]
        foreach n $bt { if {[lsearch -exact $ATRK($k,b) $n] < 0} { error "row $name: net $n has no track" } }
        foreach n $tt { if {[lsearch -exact $ATRK($k,t) $n] < 0} { error "row $name: net $n has no track" } }
        set bt $ATRK($k,b)
        set tt $ATRK($k,t)
    }
    set BT($r) $bt
    set TT($r) $tt
}
# nets with more than one track, and every port, get a strap
array set ntr {}
for {set r 0} {$r < $nrow} {incr r} {
    foreach n [concat $UB($r) $UT($r)] { incr ntr($n) }
}
set straps {}
foreach n [lsort [array names ntr]] {
    if {$ntr($n) > 1 || [lsearch -exact $ports $n] >= 0} { lappend straps $n }
}
foreach n $ports { if {[lsearch -exact $straps $n] < 0} { lappend straps $n } }
# order: out between the vss and the vdd strap, at the right of the channel
set straps [lsearch -all -inline -not -exact $straps out]
set straps [lsearch -all -inline -not -exact $straps vss]
set straps [lsearch -all -inline -not -exact $straps vdd]
lappend straps vss out vdd
# ---------------------------------------------------------------- devices
proc devgeom {ty w l} {
    # returns {diffusion half width, bbox width, bbox height below origin,
    #          diffusion bottom, gate bar bottom, gate bar top} from the origin
    if {$ty eq "n" || $ty eq "nl"} {
        set hw [expr {$l / 2.0 + 0.29}]
        return [list $hw [expr {2 * $hw}] [expr {$w / 2.0 + 0.285}] \
                    [expr {-$w / 2.0 - 0.155}] [expr {$w / 2.0 + 0.005}] [expr {$w / 2.0 + 0.235}]]
    } else {
        set hw [expr {$l / 2.0 + 0.29}]
        return [list $hw [expr {2 * $hw + 0.36}] [expr {$w / 2.0 + 0.49}] \
                    [expr {-$w / 2.0 - 0.18}] [expr {$w / 2.0 + 0.025}] [expr {$w / 2.0 + 0.255}]]
    }
}

# vertical plan: the height of every track (the same arithmetic as the
# drawing below), so that straps whose spans do not overlap can share a
# column of the channel
set y 0.0
for {set r 0} {$r < $nrow} {incr r} {
    lassign [lindex $rows $r] name pol well sp devs pitch
    set yb [expr {$y + $sp}]
    set nb [llength $BT($r)]
    set nt [llength $TT($r)]
    set yD [expr {$yb + 1.05 + ($nb - 1) * $TP + 0.7}]
    set ytop $yD
    foreach dv $devs {
        lassign $dv nm ty w l dn g s
        if {$ty eq "r"} {
            set ytop [max $ytop [expr {$yD + 1.5}]]
            continue
        }
        lassign [devgeom $ty $w $l] hw bw hlo db gb gt
        set ytop [max $ytop [expr {[sn [expr {$yD - $db}]] + $gt}]]
    }
    for {set i 0} {$i < $nb} {incr i} {
        set n [lindex $BT($r) $i]
        if {[lsearch -exact $UB($r) $n] >= 0} { lappend PY($n) [expr {$yb + 1.05 + $i * $TP}] }
    }
    for {set i 0} {$i < $nt} {incr i} {
        set n [lindex $TT($r) $i]
        if {[lsearch -exact $UT($r) $n] >= 0} { lappend PY($n) [expr {$ytop + 0.6 + $i * $TP}] }
    }
    set y [expr {$ytop + 0.6 + (max($nt,1) - 1) * $TP + 0.63}]
}
# columns: vss, out and vdd on their own at the right (out between the
# rails); the others packed from the left, lowest span first, a column
# shared by straps at least 1.5 um apart
# The four switch drives are joined by short straps over their own rows
# (local, right of the tap ties), not in the channel: their wiring load is
# what unbalances the UP and DN switches' timing.
set local {gdd gdo gud guo}
set others {}
foreach n [lrange $straps 0 end-3] {
    if {[lsearch -exact $local $n] < 0} { lappend others $n }
}
set spans {}
foreach n $others {
    set ys [lsort -real $PY($n)]
    lappend spans [list $n [lindex $ys 0] [lindex $ys end]]
}
set colend {}
foreach sp [lsort -real -index 1 $spans] {
    lassign $sp n ya yz
    set c 0
    while {$c < [llength $colend] && [lindex $colend $c] + 1.5 > $ya} { incr c }
    if {$c == [llength $colend]} { lappend colend $yz } else { lset colend $c $yz }
    set SX($n) [expr {0.4 + $c * $SP}]
}
set i [llength $colend]
foreach n {vss out vdd} {
    set SX($n) [expr {0.4 + $i * $SP}]
    incr i
}
set X0 [expr {0.4 + $i * $SP + 1.0}]
set i 0
foreach n $local {
    set SX($n) [expr {$X0 + 1.0 + $i * $SP}]
    incr i
}


set via1 {}   ;# {x y} centres of via1 on tracks, per net via TRK
set y 0.0
set xmax 0.0
set ystrap {}
set nwells {}
for {set r 0} {$r < $nrow} {incr r} {
    lassign [lindex $rows $r] name pol well sp devs pitch
    set y [expr {$y + $sp}]
    set yb $y
    set nb [llength $BT($r)]
    set nt [llength $TT($r)]
    # bottom track centres
    for {set i 0} {$i < $nb} {incr i} {
        set YB($r,[lindex $BT($r) $i]) [expr {$yb + 1.05 + $i * $TP}]
    }
    set yD [expr {$yb + 1.05 + ($nb - 1) * $TP + 0.7}]
    # place devices
    set x [expr {$X0 + 1.0}]
    if {$pitch > 0} {
        # array rows: slots centred on the array axis
        set nslot [llength $devs]
        set x [expr {$X0 + 1.0 + (22 - $nslot) * $pitch / 2.0}]
    }
    set ytop $yD
    set placed {}
    foreach dv $devs {
        lassign $dv nm ty w l dn g s
        if {$ty eq "r"} {
            # drawn upright at the box, turned about its lower left corner
            set rx [sn [expr {$x + 1.0}]]
            set ry [sn [expr {$yD + 0.325}]]
            box ${rx}um ${ry}um ${rx}um ${ry}um
            magic::gencell sky130::$MODEL(r) $nm w 0.35 l $l guard 0
            select cell $nm
            rotate 90
            set bv [box values]
            set cx [expr {([lindex $bv 0] + [lindex $bv 2]) / 2 * 0.005}]
            set cy [expr {([lindex $bv 1] + [lindex $bv 3]) / 2 * 0.005}]
            select clear
            lappend placed [list $nm r $cx $cy $dn $g $s $w $l]
            set x [expr {$x + 2.0 + 54.16 + 1.0}]
            set ytop [max $ytop [expr {$cy + 1.0}]]
            continue
        }
        lassign [devgeom $ty $w $l] hw bw hlo db gb gt
        if {$pitch > 0} {
            set ox [expr {$x + $pitch / 2.0}]
            set x [expr {$x + $pitch}]
        } else {
            set ox [expr {$x + $hw}]
            set x [expr {$x + 2 * $hw + 0.8}]
        }
        set ox [sn $ox]
        set oy [sn [expr {$yD - $db}]]
        box [sn [expr {$ox - $bw / 2.0}]]um [sn [expr {$oy - $hlo}]]um [sn [expr {$ox - $bw / 2.0}]]um [sn [expr {$oy - $hlo}]]um
        magic::gencell sky130::$MODEL($ty) $nm w $w l $l nf 1 m 1 guard 0 topc 1 botc 0
        select clear
        lappend placed [list $nm $ty $ox $oy $dn $g $s $w $l]
        set ytop [max $ytop [expr {$oy + $gt}]]
    }
    set x1 [expr {$x + 0.5}]
    set xmax [max $xmax $x1]
    set XR($r) $x1
    # top track centres
    for {set i 0} {$i < $nt} {incr i} {
        set YT($r,[lindex $TT($r) $i]) [expr {$ytop + 0.6 + $i * $TP}]
    }
    set yend [expr {$ytop + 0.6 + (max($nt,1) - 1) * $TP + 0.63}]

    # tap strip along the row's bottom
    set xs0 $X0
    if {$pol eq "n"} { set tap psd; set tapc psc } else { set tap nsd; set tapc nsc }
    rect $tap $xs0 $yb $x1 [expr {$yb + 0.6}]
    rect $tapc [expr {$xs0 + 0.2}] [expr {$yb + 0.215}] [expr {$x1 - 0.2}] [expr {$yb + 0.385}]
    rect li [expr {$xs0 + 0.12}] [expr {$yb + 0.135}] [expr {$x1 - 0.12}] [expr {$yb + 0.465}]
    if {$pol eq "p"} {
        if {$well eq "vdd"} {
            lappend nwells [list [expr {$xs0 - 0.5}] [expr {$yb - 0.3}] [expr {$x1 + 0.5}] $yend]
        } else {
            lappend nwells [list [expr {$xs0 - 0.5}] [expr {$yb - 0.3}] [expr {$x1 + 0.5}] [expr {$ytop + 0.5}]]
        }
    }
    # tap tie at the row's left end, up to the body track
    set tx [expr {$xs0 + 0.5}]
    rect m1 [expr {$tx - 0.115}] [expr {$yb + 0.1}] [expr {$tx + 0.115}] [expr {$YB($r,$well) + 0.16}]
    rect m1 [expr {$tx - 0.13}] [expr {$YB($r,$well) - 0.16}] [expr {$tx + 0.13}] [expr {$YB($r,$well) + 0.16}]
    rect mcon [expr {$tx - 0.085}] [expr {$yb + 0.215}] [expr {$tx + 0.085}] [expr {$yb + 0.385}]
    lappend TV($r,b,$well) [list [expr {$tx - 0.13}] [expr {$tx + 0.13}]]

    # device terminals to their tracks
    foreach pd $placed {
        lassign $pd nm ty ox oy dn g s w l
        if {$ty eq "r"} {
            # terminals at the ends of the horizontal body
            foreach {n tx} [list $s [expr {$ox - 26.0}] $dn [expr {$ox + 26.0}]] {
                set yt $YB($r,$n)
                rect m1 [expr {$tx - 0.115}] [expr {$yt - 0.16}] [expr {$tx + 0.115}] [expr {$oy + 0.1}]
                rect m1 [expr {$tx - 0.13}] [expr {$yt - 0.16}] [expr {$tx + 0.13}] [expr {$yt + 0.16}]
                lappend TV($r,b,$n) [list [expr {$tx - 0.13}] [expr {$tx + 0.13}]]
                if {$n eq $well} {
                    rect m1 [expr {$tx - 0.115}] [expr {$yb + 0.1}] [expr {$tx + 0.115}] $yt
                    rect mcon [expr {$tx - 0.085}] [expr {$yb + 0.215}] [expr {$tx + 0.085}] [expr {$yb + 0.385}]
                }
            }
            continue
        }
        lassign [devgeom $ty $w $l] hw bw hlo db gb gt
        set ydb [expr {$oy + $db}]
        # source (left) and drain (right) strips: down to their tracks
        foreach {n side} [list $s -1 $dn 1] {
            set yt $YB($r,$n)
            set xi [expr {$ox + $side * ($l / 2.0 + 0.03)}]
            set xo [expr {$ox + $side * ($l / 2.0 + 0.26)}]
            set xp [expr {$ox + $side * ($l / 2.0 + 0.29)}]
            set xa [min $xi $xo]; set xb [max $xi $xo]
            set ylow [expr {$yt - 0.16}]
            if {$n eq $well} { set ylow [expr {$yb + 0.1}] }
            rect m1 $xa $ylow $xb [expr {$ydb + 0.1}]
            set pa [min $xi $xp]; set pb [max $xi $xp]
            rect m1 $pa [expr {$yt - 0.16}] $pb [expr {$yt + 0.16}]
            lappend TV($r,b,$n) [list $pa $pb]
            if {$n eq $well} {
                set xc [expr {($xa + $xb) / 2.0}]
                rect mcon [expr {$xc - 0.085}] [expr {$yb + 0.215}] [expr {$xc + 0.085}] [expr {$yb + 0.385}]
            }
        }
        # gate: up from the gate contact bar to its track
        set yt $YT($r,$g)
        rect m1 [expr {$ox - 0.13}] [expr {$oy + $gb}] [expr {$ox + 0.13}] [expr {$yt + 0.16}]
        lappend TV($r,t,$g) [list [expr {$ox - 0.13}] [expr {$ox + 0.13}]]
    }

    # tracks with their via1
    foreach side {b t} {
        if {$side eq "b"} { set tl $UB($r) } else { set tl $UT($r) }
        foreach n $tl {
            if {$side eq "b"} { set yt $YB($r,$n) } else { set yt $YT($r,$n) }
            set xa 1e9; set xb -1e9
            foreach v $TV($r,$side,$n) {
                lassign $v pa pb
                rect via1 $pa [expr {$yt - 0.13}] $pb [expr {$yt + 0.13}]
                set xa [min $xa $pa]; set xb [max $xb $pb]
            }
            set xb [expr {$xb + 0.3}]
            if {[info exists SX($n)]} {
                set xa [min [expr {$SX($n) - 0.19}] [expr {$xa - 0.3}]]
                set xb [max $xb [expr {$SX($n) + 0.19}]]
                rect m2 [expr {$SX($n) - 0.19}] [expr {$yt - 0.19}] [expr {$SX($n) + 0.19}] [expr {$yt + 0.19}]
                rect via2 [expr {$SX($n) - 0.14}] [expr {$yt - 0.14}] [expr {$SX($n) + 0.14}] [expr {$yt + 0.14}]
                lappend SY($n) $yt
            } else {
                set xa [expr {$xa - 0.3}]
            }
            rect m2 $xa [expr {$yt - $TH}] $xb [expr {$yt + $TH}]
            set TRK($r,$side,$n) [list $xa $xb $yt]
        }
    }
    set ROWY($r) [list $yb $yend]
    set y $yend
}

# n-wells: one a PMOS row (rows of the vdd well overlap and merge)
foreach nw $nwells {
    lassign $nw a b c d
    rect nwell $a $b $c $d
}

# ---------------------------------------------------------------- straps
foreach n $straps {
    if {![info exists SY($n)]} { error "strap $n has no track" }
    foreach a [lsort -real $SY($n)] b [lsort -real $PY($n)] {
        if {abs($a - $b) > 1e-6} { error "strap $n: track at $a, planned at $b" }
    }
    set ys [lsort -real $SY($n)]
    set ya [expr {[lindex $ys 0] - 0.3}]
    set yz [expr {[lindex $ys end] + 0.3}]
    rect m3 [expr {$SX($n) - 0.2}] $ya [expr {$SX($n) + 0.2}] $yz
    if {[lsearch -exact $ports $n] >= 0} {
        set ym [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}]
        box [sn [expr {$SX($n) - 0.1}]]um [sn [expr {$ym - 0.1}]]um [sn [expr {$SX($n) + 0.1}]]um [sn [expr {$ym + 0.1}]]um
        label $n c metal3
        port make [expr {[lsearch -exact $ports $n] + 1}]
    }
}

# ---------------------------------------------------------------- dump capacitor
# MIM 22 x 22 um (top plate dump on metal4, bottom plate vss on metal3), to
# the right of the follower and the divider rows.
set rf [lsearch -index 0 -exact $rows nfol]
set rr [lsearch -index 0 -exact $rows nres2]
set cxr 0.0
for {set r $rf} {$r <= $rr} {incr r} { set cxr [max $cxr $XR($r)] }
set ccx [sn [expr {$cxr + 4.5 + 11.93}]]
set ccy [sn [expr {[lindex $ROWY($rf) 0] + 11.2 - 0.5}]]
box [sn [expr {$ccx - 11.93}]]um [sn [expr {$ccy - 11.2}]]um [sn [expr {$ccx - 11.93}]]um [sn [expr {$ccy - 11.2}]]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCD w 22 l 22
select clear
# vss: the follower row's body track runs on under the plate's free edge
lassign $TRK($rf,b,vss) xa xb yt
set vx [expr {$ccx + 10.89}]
rect m2 $xb [expr {$yt - $TH}] [expr {$vx + 0.3}] [expr {$yt + $TH}]
rect m2 [expr {$vx - 0.19}] [expr {$yt - 0.19}] [expr {$vx + 0.19}] [expr {$yt + 0.19}]
rect via2 [expr {$vx - 0.14}] [expr {$yt - 0.14}] [expr {$vx + 0.14}] [expr {$yt + 0.14}]
# dump: the follower row's dump track, up through via2 and via3 to metal4
lassign $TRK($rf,b,dump) xa xb yt
set dx [expr {$ccx - 11.93 - 1.8}]
rect m2 $xb [expr {$yt - $TH}] [expr {$dx + 0.19}] [expr {$yt + $TH}]
rect m2 [expr {$dx - 0.19}] [expr {$yt - 0.19}] [expr {$dx + 0.19}] [expr {$yt + 0.19}]
rect via2 [expr {$dx - 0.14}] [expr {$yt - 0.14}] [expr {$dx + 0.14}] [expr {$yt + 0.14}]
rect m3 [expr {$dx - 0.25}] [expr {$yt - 0.25}] [expr {$dx + 0.25}] [expr {$yt + 0.25}]
rect via3 [expr {$dx - 0.16}] [expr {$yt - 0.16}] [expr {$dx + 0.16}] [expr {$yt + 0.16}]
rect m4 [expr {$dx - 0.25}] [expr {$yt - 0.25}] [expr {$ccx - 9.0}] [expr {$yt + 0.25}]

# ---------------------------------------------------------------- write
select top cell
set bb [box values]
set wum [expr {([lindex $bb 2] - [lindex $bb 0]) * 0.005}]
set hum [expr {([lindex $bb 3] - [lindex $bb 1]) * 0.005}]
puts [format "cp: %.2f x %.2f um, area %.0f um2, strap channel %.1f um wide" $wum $hum [expr {$wum * $hum}] $X0]
writeall force
gds write cp.gds

cd $here
quit -noprompt
