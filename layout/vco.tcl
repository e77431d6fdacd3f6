# vco: layout of the Slorq oscillator (analog/vco.spice, subckt vco) on SKY130
#
# Run from the project root (`make layout`):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vco.tcl
# Writes build/layout/vco.gds and vco.mag (the generators' device cells
# beside it) and prints the bounding box and area; layout/vco_ext.tcl then
# extracts the netlist that the benches simulate. Every device is a kit
# generator cell (magic::gencell: nfet_01v8_lvt, nfet_01v8, pfet_01v8,
# cap_mim_m3_1, res_high_po_0p35 / _1p41), its size from the table below;
# the coil (cell coil) is not drawn: tp and tn are its two ports.
#
# Floor plan (um; x = 0 is the tank's axis, tp's half at x < 0, tn's at
# x > 0; y = 0 at the top of the control channel; the last build's figures):
#   y 1.5 to 11.9, above the channel: the gate MIMs Cg0..Cg3, clear of the
#     busses (x -64 to -38, -18 to -9, 38 to 45).
#   y -0.6 to -10.5: the channel, metal2 lines across the cell (x -66 to 66):
#     vss vdd vbl vbz band3 bandb3 .. band0 bandb0, 0.9 apart.
#   y -11.4 to -78.9, the bank, bits 3 to 0 from the top (bit centres -26.5,
#     -50.2, -63.4, -73.4): in each MIM column (20.6 < |x| < 35.8) bit k's
#     2^k units (5.12 um wide, 6.66 to 7.2 um tall: the size table) two to
#     a row, tp's units left, tn's the mirror image right; each bit's
#     switch on the axis between them (ca_k
#     on metal2 into tp's plates, cb_k into tn's), in one p-tap ring (x -6.0
#     to 8.4); the inverters at x 10.5 (NMOS) and 17.0 (PMOS, own n-well
#     ring) under the channel. In the side columns (36.5 < |x| < 66), at
#     each bit's height, its pull devices, mirrored: Mpd near the plate,
#     Rpu in series pieces (a serpentine), Mpu at the outer end, p-tap
#     strips at |x| 36.8 and 65.6.
#   y -79.4 to -147.6, the core under the bank: the PMOS pair (centre y
#     -86.9, n-tap ring x -16.9 to 16.9), the NMOS pair (y -99.4, p-tap ring
#     x -7.3 to 7.3), the tail (y -116.5) over its enable switch (y -136.7,
#     with the diode and its switch at x -12.8 and -15.2), one p-tap ring
#     (x -16.9 to 16.9) and a p-tap strip between the rows. Beside it in the
#     MIM columns the coupling MIMs Cca (centre y -85.5) and Ccb (-101.4); in
#     the side columns the varactor groups a (y -85.5) and b (-101.4) in one
#     n-well on vtune (n-tap ring, x 37 to 60), Rb, Cs and Rs below it.
#   y -149.1 to -165.2: XCfix on the axis, its plates on metal4 bars to the
#     busses; its top plate's contact (via3, metal4) a strip over the west
#     30 % of the plate (the generator's ccov), not the whole plate, so that
#     little metal4 (tp) lies over its metal3 bottom plate (tn) outside the
#     device: Magic counts that overlap as wiring across the tank.
#   y -166.7 to -171.2: the bias lines vtune vba vbh vbl vbz vss (metal2, x
#     -66 to 66); below them the string (y -176.2: Ru4 Ru3 Ru2, Mben in a
#     p-tap ring, Ru1 Ru0 up to the vdd column at x 19.8) and the four Cd
#     MIMs (y -192.6 to -182.2). vss and vdd: metal3 columns at x -19.8 and
#     19.8.
# Why: the coil meets the cell at the top; the bank sits right under the
# ports, each switch between its two plates so that ca_k and cb_k stay short; the core under it and the tail
# under the core share the axis; all that carries only bias (the string, its
# MIMs, the lines) is at the bottom, away from the tank.
# Matching: each core pair is one diffusion, a dummy at each end (gate on
# the outer strip), then units of two fingers (source, gate, drain, gate,
# source) two of Mx1, two of Mx2, alternating (A A B B A A ..); turned by
# 180 degrees about its centre the row is itself with tp and tn exchanged.
# Two units of a kind side by side put a gate of tn beside a gate of tp
# across half as many shared sources as single units did; the gate lines'
# metal2 pairs above and below the row (tn near, tp far above; tp near, tn
# far below) are 0.8 um apart. Each finger's gate still faces its own drain
# strip (Mx1: gate tn, drain tp), which is most of what the extraction puts
# across the tank in the rows. The bank units and the varactor groups are
# mirrored about the axis on tp and tn. Guard rings: p-tap rings round the NMOS core, the tail
# and its switches, the bank switches and Mben; n-tap rings round the PMOS
# core, the inverters' PMOS and the varactors (their well on vtune).
# Tank busses: metal5, 14.6 um wide over each MIM column, from the top edge
# (tp and tn labelled there, the coil's ports) down to XCfix; the core rows'
# metal4 straps (4.7 um) climb to metal5 arms of 4.7 um, the bank's and the
# coupling MIMs' top plates join a 2.2 um metal4 strap in each column's
# middle with via4 along the bank. Current density: the kit's technology
# LEF ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/
# sky130_fd_sc_hd__nom.tlef) gives metal5 10.17 mA/um (DC average) and
# 22.34 mA/um (RMS), metal4 6.8 and 14.9 mA/um, at Tj = 90 C. Held to the
# DC figure, the tank's 50 mA peak (2 x 0.83 V over the 1.2 nH coil's
# reactance at 4.45 GHz, the range bench's largest amplitude, extracted, fast
# at -40 C and 1.89 V) needs 4.9 um of metal5: the busses have 3 times that.
# Area of the last build: 132.00 x 205.53 um = 27,130 um2.
# ============================================================ sizes (analog/vco.spice)
# Every size of the block as analog/vco.spice gives it: a resize is an edit
# here. W, L in um. tail_fw, ten_fw: the drawn finger width of the tail and
# its enable switch (the schematic's m units are folded into fingers; the
# sign-off compares total W). MIMs: W across (x), L along the column (y);
# unit: the bank unit's W; fix_cov: XCfix's top-plate contact coverage in %
# (the generator's ccov; the sign anchors it at the west edge).
array set S {
    mn_w 60  mn_nf 12  mp_w 160  mp_nf 32
    tail_l 0.5  tail_w 20  tail_m 36  tail_fw 18  ten_l 0.15  ten_w 20  ten_m 36  ten_fw 18
    dio_l 0.5  dio_w 20  den_l 0.15  den_w 20
    var_w 3  var_l 1  va_n 16  vb_n 11  cca 13.1  cca_l 13.1  ccb 13.1  ccb_l 14.3  cs 4.18  rb 3.9  rs 20
    ru0 6.28  ru1 7.66  ru2 7.07  ru3 6.91  ru4 1.28  ben_w 200  ben_nf 40  cd 10
    unit 5.12  fix 15.7  fix_cov +30  pd_w 0.42  inp_w 0.84  inn_w 0.42
}
# bank bit k: MIM units a side and their L, switch W and fingers, pull-up
# resistor L, pull-up NMOS W, gate MIM side
array set B {
    0 {n 1 ul 7.2  sw_w 15.6 sw_nf 2  rpu 40 pu_w 2  cg 10}
    1 {n 2 ul 6.99 sw_w 31.2 sw_nf 4  rpu 20 pu_w 4  cg 10}
    2 {n 4 ul 6.78 sw_w 62.4 sw_nf 8  rpu 10 pu_w 8  cg 7}
    3 {n 8 ul 6.66 sw_w 124.8 sw_nf 16 rpu 5  pu_w 16 cg 5}
}
set OUTDIR [expr {[info exists env(VCO_OUT)] ? $env(VCO_OUT) : "build/layout"}]

# ============================================================ primitives
proc sn {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc r {layer x1 y1 x2 y2} {
    if {$x2 < $x1} { lassign [list $x1 $x2] x2 x1 }
    if {$y2 < $y1} { lassign [list $y1 $y2] y2 y1 }
    box [sn $x1]um [sn $y1]um [sn $x2]um [sn $y2]um
    paint $layer
}
proc rc {layer x y hw hh} { r $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}] }
# via stacks over a rectangle, metal a to metal b, each cut area inset so
# that both metals enclose it
proc vs {a b x1 y1 x2 y2} {
    array set in {1 0.03 2 0.045 3 0.03 4 0.12}
    for {set m $a} {$m <= $b} {incr m} { r m$m $x1 $y1 $x2 $y2 }
    for {set m $a} {$m < $b} {incr m} {
        set i $in($m); r via$m [expr {min($x1, $x2) + $i}] [expr {min($y1, $y2) + $i}] [expr {max($x1, $x2) - $i}] [expr {max($y1, $y2) - $i}]
    }
}
# single vias at a point, and a stack from metal a to b
proc v1 {x y} { rc m1 $x $y 0.13 0.16; rc m2 $x $y 0.13 0.16; rc via1 $x $y 0.13 0.13 }
proc v2 {x y} { rc m2 $x $y 0.19 0.19; rc m3 $x $y 0.2 0.2; rc via2 $x $y 0.14 0.14 }
proc v3 {x y} { rc m3 $x $y 0.25 0.25; rc m4 $x $y 0.25 0.25; rc via3 $x $y 0.16 0.16 }
proc pt {a b x y} {
    for {set m $a} {$m < $b} {incr m} {
        if {$m < 4} { v$m $x $y } else { vs 4 5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}] }
    }
}
# wires: metal2 and metal3 horizontal, metal3 vertical
proc h2 {x1 x2 y {w 0.4}} { r m2 $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc h3 {x1 x2 y {w 0.4}} { r m3 $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc v3w {x y1 y2 {w 0.4}} { r m3 [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }
# tap ring (p: p+ to the substrate; n: n+ in an n-well) whose inner edge is
# the rectangle given: 0.42 um of tap, li and metal1, contacts along the
# middle of each side; returns the outer edge
proc ring {kind x1 y1 x2 y2} {
    lassign [expr {$kind eq "p" ? {psd psc} : {nsd nsc}}] d c
    set X1 [expr {$x1 - 0.42}]; set Y1 [expr {$y1 - 0.42}]; set X2 [expr {$x2 + 0.42}]; set Y2 [expr {$y2 + 0.42}]
    foreach s [list [list $X1 $Y1 $X2 $y1] [list $X1 $y2 $X2 $Y2] [list $X1 $Y1 $x1 $Y2] [list $x2 $Y1 $X2 $Y2]] {
        foreach l [list $d li m1] { r $l {*}$s }
    }
    foreach s [list [list [expr {$X1 + 0.615}] [expr {$Y1 + 0.125}] [expr {$X2 - 0.615}] [expr {$Y1 + 0.295}]] \
                   [list [expr {$X1 + 0.615}] [expr {$Y2 - 0.295}] [expr {$X2 - 0.615}] [expr {$Y2 - 0.125}]] \
                   [list [expr {$X1 + 0.125}] [expr {$Y1 + 0.615}] [expr {$X1 + 0.295}] [expr {$Y2 - 0.615}]] \
                   [list [expr {$X2 - 0.295}] [expr {$Y1 + 0.615}] [expr {$X2 - 0.125}] [expr {$Y2 - 0.615}]]] {
        r $c {*}$s; r mcon {*}$s
    }
    if {$kind eq "n"} { r nwell [expr {$X1 - 0.18}] [expr {$Y1 - 0.18}] [expr {$X2 + 0.18}] [expr {$Y2 + 0.18}] }
    return [list $X1 $Y1 $X2 $Y2]
}
# a straight tap of 0.42 um with its contacts, li and metal1
proc tapbar {kind x1 y1 x2 y2} {
    lassign [expr {$kind eq "p" ? {psd psc} : {nsd nsc}}] d c
    foreach l [list $d li m1] { r $l $x1 $y1 $x2 $y2 }
    if {$x2 - $x1 > $y2 - $y1} { set ym [expr {($y1 + $y2) / 2.0}]; set a [list [expr {$x1 + 0.3}] [expr {$ym - 0.085}] [expr {$x2 - 0.3}] [expr {$ym + 0.085}]]
    } else { set xm [expr {($x1 + $x2) / 2.0}]; set a [list [expr {$xm - 0.085}] [expr {$y1 + 0.3}] [expr {$xm + 0.085}] [expr {$y2 - 0.3}]] }
    r $c {*}$a; r mcon {*}$a
}
# a label at a point of the top cell (port: its index)
proc lab {net layer x y {port 0}} {
    box [sn [expr {$x - 0.05}]]um [sn [expr {$y - 0.05}]]um [sn [expr {$x + 0.05}]]um [sn [expr {$y + 0.05}]]um
    label $net c $layer
    if {$port} { port make $port }
}
# move the instance just made: its bounding box's centre (or, ll 1, its
# lower left) to x y; returns the box it had before
proc place {name x y {ll 0} {rot 0}} {
    select cell $name
    if {$rot} { clockwise 90 }
    set bb [box values]
    if {$ll} { set cx [expr {[lindex $bb 0] / 200.0}]; set cy [expr {[lindex $bb 1] / 200.0}]
    } else { set cx [expr {([lindex $bb 0] + [lindex $bb 2]) / 400.0}]; set cy [expr {([lindex $bb 1] + [lindex $bb 3]) / 400.0}] }
    set dx [sn [expr {$x - $cx}]]; set dy [sn [expr {$y - $cy}]]
    if {$dx >= 0} { move e ${dx}um } else { move w [sn [expr {-$dx}]]um }
    if {$dy >= 0} { move n ${dy}um } else { move s [sn [expr {-$dy}]]um }
    return $bb
}

# ============================================================ devices
# A MOS device from the kit's generator (nf fingers, pads on both sides),
# the centre of its diffusion at xc yc. D(name,...): finger pitch, pad rows;
# sx/gx: x of source/drain strip i and of gate i. At L < 0.26 the generator
# alternates the pads: even fingers below, odd ones on top.
array set MODEL {n sky130_fd_pr__nfet_01v8  nl sky130_fd_pr__nfet_01v8_lvt  p sky130_fd_pr__pfet_01v8}
proc mos {name t w l nf xc yc} {
    global MODEL D
    box [sn $xc]um [sn $yc]um [sn $xc]um [sn $yc]um
    magic::gencell sky130::$MODEL($t) $name w $w l $l nf $nf m 1 guard 0 topc 1 botc 1
    place $name $xc $yc; select clear
    set inter [expr {$nf > 1 && $l < 0.26}]
    set p [string match p* $t]
    array set D [list $name,x $xc $name,y $yc $name,w $w $name,l $l $name,nf $nf $name,inter $inter \
        $name,pitch [expr {$inter ? $l + 0.33 : $l + 0.29}] $name,pw [expr {$l >= 0.33 ? $l / 2.0 - 0.02 : 0.145}]]
    set p0 [expr {$p ? 0.205 : 0.16}]; set p1 [expr {$p ? 0.435 : 0.39}]
    set D($name,pt) [list [expr {$yc + $w / 2.0 + $p0}] [expr {$yc + $w / 2.0 + $p1}]]
    set D($name,pb) [list [expr {$yc - $w / 2.0 - $p1}] [expr {$yc - $w / 2.0 - $p0}]]
    set D($name,hx) [expr {$nf * $D($name,pitch) / 2.0 + 0.145 + ($p ? 0.18 : 0)}]
    if {$nf == 1} {
        set pw $D($name,pw)
        lassign $D($name,pt) a b; r m1 [expr {$xc - $pw}] $a [expr {$xc + $pw}] [expr {$b + 0.1}]
        lassign $D($name,pb) a b; r m1 [expr {$xc - $pw}] [expr {$a - 0.1}] [expr {$xc + $pw}] $b
    }
}
proc sx {name i} { global D; expr {$D($name,x) + ($i - $D($name,nf) / 2.0) * $D($name,pitch)} }
proc gx {name i} { global D; expr {$D($name,x) + ($i + 0.5 - $D($name,nf) / 2.0) * $D($name,pitch)} }
# via1 from source/drain strip i to a metal2 line y1..y2 over the diffusion
proc strip_to {name i y1 y2} {
    set x [sx $name $i]
    r m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    r via1 [expr {$x - 0.13}] [expr {$y1 + 0.03}] [expr {$x + 0.13}] [expr {$y2 - 0.03}]
}
# a device's gates on one net: metal1 bars over its pad rows, the two rows
# of alternating pads joined by a metal1 link beside the first strip (w) or
# the last (e)
proc gates {name {link w}} {
    global D
    set nf $D($name,nf); set pw $D($name,pw)
    lassign $D($name,pt) ta tb; lassign $D($name,pb) ba bb
    if {!$D($name,inter)} {
        r m1 [expr {[gx $name 0] - $pw}] $ta [expr {[gx $name [expr {$nf - 1}]] + $pw}] $tb
        r m1 [expr {[gx $name 0] - $pw}] $ba [expr {[gx $name [expr {$nf - 1}]] + $pw}] $bb
        return
    }
    set x1 [gx $name 1]; set xn [gx $name [expr {$nf % 2 ? $nf - 2 : $nf - 1}]]
    set x0 [gx $name 0]; set xm [gx $name [expr {$nf % 2 ? $nf - 1 : $nf - 2}]]
    r m1 [expr {$x1 - $pw}] $ta [expr {$xn + $pw}] $tb
    r m1 [expr {$x0 - $pw}] $ba [expr {$xm + $pw}] $bb
    if {$link eq "w"} {
        set s0 [sx $name 0]; set xl [expr {$s0 - 0.535}]
        r m1 $xl $ba [expr {$s0 - 0.275}] $tb
        r m1 $xl $ta [expr {$x1 - $pw}] $tb; r m1 $xl $ba [expr {$x0 - $pw}] $bb
    } else {
        set s0 [sx $name $nf]; set xl [expr {$s0 + 0.535}]
        r m1 [expr {$s0 + 0.275}] $ba $xl $tb
        r m1 [expr {$xn + $pw}] $ta $xl $tb; r m1 [expr {$xm + $pw}] $ba $xl $bb
    }
}
# sources and drains on two metal2 lines over the diffusion: even strips
# (the outer ones) on the lower line, odd ones on the upper; returns both
proc sd_lines {name} {
    global D
    set w $D($name,w); set y $D($name,y)
    set xa [expr {[sx $name 0] - 0.3}]; set xb [expr {[sx $name $D($name,nf)] + 0.3}]
    set up [list [expr {$y + 0.15}] [expr {$y + $w / 2.0 - 0.05}]]
    set lo [list [expr {$y - $w / 2.0 + 0.05}] [expr {$y - 0.15}]]
    r m2 $xa [lindex $up 0] $xb [lindex $up 1]; r m2 $xa [lindex $lo 0] $xb [lindex $lo 1]
    for {set i 0} {$i <= $D($name,nf)} {incr i} { strip_to $name $i {*}[expr {$i % 2 ? $up : $lo}] }
    return [list $up $lo]
}
# a MIM from the generator, the lower left of its metal3 (bottom plate) at
# x1 y1; flip: mirrored, the bottom plate's metal4 strip on the left
proc mim {name w l x1 y1 {flip 0} {ccov 100}} {
    box [sn $x1]um [sn $y1]um [sn $x1]um [sn $y1]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l nx 1 ny 1 ccov $ccov
    place $name $x1 $y1 1
    if {$flip} { sideways }
    select clear
}
# a res_high_po from the generator centred at xc yc, upright or (rot 1)
# turned level; R(name,top|bot): its heads' centres (top: the upper or the
# right one)
proc res {name w l xc yc {rot 0}} {
    global R
    box [sn $xc]um [sn $yc]um [sn $xc]um [sn $yc]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_[expr {$w < 1 ? "0p35" : "1p41"}] $name w $w l $l guard 0
    set bb [place $name $xc $yc 0 $rot]; select clear
    set h [expr {([lindex $bb [expr {$rot ? 2 : 3}]] - [lindex $bb [expr {$rot ? 0 : 1}]]) / 400.0 - 1.05}]
    if {$rot} { set R($name,top) [list [expr {$xc + $h}] $yc]; set R($name,bot) [list [expr {$xc - $h}] $yc]
    } else { set R($name,top) [list $xc [expr {$yc + $h}]]; set R($name,bot) [list $xc [expr {$yc - $h}]] }
}

# ============================================================ the drawing
set here [pwd]
file mkdir $OUTDIR
cd $OUTDIR
cellname rename (UNNAMED) vco
load vco
snap internal
drc off

# ------------------------------------------------------------ core pairs
# 4n+2 fingers: a dummy, 2n units (source, gate, drain, gate, source) A (Mx1:
# drain tp, gate tn) and B (Mx2) alternating, a dummy. Metal2 lines: over the
# diffusion tp drains, sources, tn drains; above it the top pads' lines (tn
# near, tp far), below the bottom pads' (tp near, tn far); metal3 columns
# join each net's lines, metal4 straps (tp upper half, tn lower) the columns.
proc pair {name t fw nfd xc yc} {
    global D PAIR
    set nu [expr {$nfd / 2}]; set nf [expr {4 * $nu + 2}]
    mos $name $t $fw 0.15 $nf $xc $yc
    set h [expr {$fw / 2.0}]; set th [expr {($fw - 0.6) / 3.0}]
    foreach {k a b} [list lt 0.80 1.30 ft 2.10 2.60] { set $k [list [expr {$yc + $h + $a}] [expr {$yc + $h + $b}]] }
    foreach {k a b} [list lb 1.30 0.80 fb 2.60 2.10] { set $k [list [expr {$yc - $h - $a}] [expr {$yc - $h - $b}]] }
    set dup [list [expr {$yc + $h - $th - 0.05}] [expr {$yc + $h - 0.05}]]
    set smid [list [expr {$yc - $th / 2.0}] [expr {$yc + $th / 2.0}]]
    set dlo [list [expr {$yc - $h + 0.05}] [expr {$yc - $h + $th + 0.05}]]
    set xa [expr {[sx $name 0] - 0.3}]; set xb [expr {[sx $name $nf] + 0.3}]
    foreach ln [list $lt $ft $lb $fb $dup $smid $dlo] { r m2 $xa [lindex $ln 0] $xb [lindex $ln 1] }
    # sources: strips 0, 1, 3, .., 4n+1, 4n+2; unit u's drain: strip 2u+2
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i == 0 || $i == $nf || $i % 2} { strip_to $name $i {*}$smid; continue }
        strip_to $name $i {*}[expr {(($i - 2) / 4) % 2 ? $dlo : $dup}]
    }
    # gates: finger 2u+1 (pad on top), 2u+2 (below); A's on tn, B's on tp
    lassign $D($name,pt) pta ptb; lassign $D($name,pb) pba pbb
    for {set u 0} {$u < 2 * $nu} {incr u} {
        set xt [gx $name [expr {2 * $u + 1}]]; set xd [gx $name [expr {2 * $u + 2}]]
        if {($u / 2) % 2 == 0} { set tl $lt; set bl $fb } else { set tl $ft; set bl $lb }
        r m1 [expr {$xt - 0.13}] $pta [expr {$xt + 0.13}] [lindex $tl 1]
        r via1 [expr {$xt - 0.13}] [expr {[lindex $tl 0] + 0.03}] [expr {$xt + 0.13}] [expr {[lindex $tl 1] - 0.03}]
        r m1 [expr {$xd - 0.13}] [lindex $bl 0] [expr {$xd + 0.13}] $pbb
        r via1 [expr {$xd - 0.13}] [expr {[lindex $bl 0] + 0.03}] [expr {$xd + 0.13}] [expr {[lindex $bl 1] - 0.03}]
    }
    set g0 [gx $name 0]; set s0 [sx $name 0]; set g1 [gx $name [expr {$nf - 1}]]; set s1 [sx $name $nf]
    r m1 [expr {$s0 - 0.115}] $pba [expr {$g0 + 0.145}] $pbb
    r m1 [expr {$s0 - 0.115}] $pba [expr {$s0 + 0.115}] [expr {$yc - $h + 0.1}]
    r m1 [expr {$g1 - 0.145}] $pta [expr {$s1 + 0.115}] $ptb
    r m1 [expr {$s1 - 0.115}] [expr {$yc + $h - 0.1}] [expr {$s1 + 0.115}] $ptb
    set cols {}; set hasc {}
    for {set u 0} {$u < 2 * $nu} {incr u 4} {
        lappend cols [list tp [sx $name [expr {2 * $u + 2}]]] [list tn [sx $name [expr {2 * (2 * $nu - 1 - $u) + 2}]]]
        lappend hasc $u [expr {2 * $nu - 1 - $u}]
    }
    set scols {}
    for {set u 0} {$u < 2 * $nu - 1} {incr u} {
        if {[lsearch $hasc $u] >= 0 || [lsearch $hasc [expr {$u + 1}]] >= 0} continue
        if {[llength $scols] && [sx $name [expr {2 * $u + 3}]] - [lindex $scols end] < 2.0} continue
        lappend scols [sx $name [expr {2 * $u + 3}]]
    }
    set stp [list [expr {$yc + 0.4}] [lindex $ft 1]]; set stn [list [lindex $fb 0] [expr {$yc - 0.4}]]
    r m4 $xa [lindex $stp 0] $xb [lindex $stp 1]; r m4 $xa [lindex $stn 0] $xb [lindex $stn 1]
    foreach c $cols {
        lassign $c net x
        if {$net eq "tp"} { set ls [list $ft $dup $lb]; set s $stp } else { set ls [list $lt $dlo $fb]; set s $stn }
        r m3 [expr {$x - 0.2}] [lindex $ls 2 0] [expr {$x + 0.2}] [lindex $ls 0 1]
        foreach ln $ls { r via2 [expr {$x - 0.14}] [expr {[lindex $ln 0] + 0.06}] [expr {$x + 0.14}] [expr {[lindex $ln 1] - 0.06}] }
        r via3 [expr {$x - 0.16}] [expr {[lindex $s 0] + 0.1}] [expr {$x + 0.16}] [expr {[lindex $s 1] - 0.1}]
    }
    foreach x $scols { r via2 [expr {$x - 0.14}] [expr {[lindex $smid 0] + 0.06}] [expr {$x + 0.14}] [expr {[lindex $smid 1] - 0.06}] }
    array set PAIR [list $name,scols $scols $name,stp $stp $name,stn $stn $name,xa $xa $name,xb $xb $name,smid $smid]
}
# a row's straps climb (via4) to metal5 arms that join the busses: tp's to
# the left, tn's to the right
proc arms {name} {
    global PAIR XM0
    foreach s [list $PAIR($name,stp) $PAIR($name,stn)] sg {-1 1} {
        lassign $s y1 y2
        set xe [expr {$sg < 0 ? $PAIR($name,xa) : $PAIR($name,xb)}]
        vs 4 5 [expr {$xe - $sg * 4.5}] $y1 $xe $y2
        r m5 [expr {$xe - $sg * 4.5}] $y1 [expr {$sg * ($XM0 + 2.0)}] $y2
    }
}

# ============================================================ floor plan
# x: the tank's axis at 0 (tp's half at x < 0); y: 0 at the top of the channel
set XC 19.0                            ;# centre column |x| < XC
set XM0 20.64                          ;# MIM columns XM0 < |x| < XM1
set UW [expr {$S(unit) + 1.86}]        ;# a bank unit's metal3 width
set GAP 1.2                            ;# between a column's two units
set XM1 [expr {$XM0 + 2 * $UW + $GAP}]
set XV [expr {$XC + 0.82}]             ;# supply columns: vss at -XV, vdd at XV
# the control channel: metal2 lines across the whole width
set i 0
foreach n {vss vdd vbl vbz band3 bandb3 band2 bandb2 band1 bandb1 band0 bandb0} {
    set CH($n) [expr {-0.6 - 0.9 * $i}]; h2 -66.0 66.0 $CH($n); incr i
}
set YB [expr {$CH(bandb0) - 0.9}]

# ------------------------------------------------------------ bank
# two units to a row, the outer one mirrored so that both top plates face
# the column's middle, where a metal4 strap joins them and climbs (via4) to
# the bus; a bit's bottom plates joined on metal3; bits 1 um apart (capm.2b).
set y $YB
foreach k {3 2 1 0} {
    set n [dict get $B($k) n]; set rows [expr {($n + 1) / 2}]
    set ul [dict get $B($k) ul]; set UP [expr {$ul + 0.88}]   ;# row pitch (capm 0.84 apart)
    set H [expr {max($rows * $UP, 9.0)}]
    set BK($k,yc) [expr {$y - $H / 2.0}]
    set y0 [expr {$BK($k,yc) + $rows * $UP / 2.0}]
    for {set u 0} {$u < $n} {incr u} {
        set col [expr {$n == 1 ? 1 : $u % 2}]; set y1 [expr {$y0 - ($u / 2 + 1) * $UP + 0.44}]
        mim XCa${k}_$u $S(unit) $ul [expr {-$XM1 + $col * ($UW + $GAP)}] $y1 [expr {1 - $col}]
        mim XCb${k}_$u $S(unit) $ul [expr {$XM1 - ($col + 1) * $UW - $col * $GAP}] $y1 $col
    }
    set ylo [expr {$y0 - $rows * $UP + 0.44}]
    r m3 [expr {-$XM1}] $ylo [expr {-$XM0}] $y0; r m3 $XM0 $ylo $XM1 $y0
    set y [expr {$y - $H - 1.0}]
}
set YBB $y
set xs0 [expr {-$XM1 + $UW - 0.5}]; set xs1 [expr {-$XM1 + $UW + $GAP + 0.5}]
set ysb $ylo
foreach sg {-1 1} {
    r m4 [expr {$sg * $xs0}] [expr {$YB - 0.3}] [expr {$sg * $xs1}] [expr {$ysb + 0.3}]
    vs 4 5 [expr {$sg * ($xs0 + 0.15)}] [expr {$YB - 0.3}] [expr {$sg * ($xs1 - 0.15)}] [expr {$ysb + 0.3}]
}
# switches on the axis: ca_k (drains, upper line) runs left on metal2 into
# tp's plates, cb_k (sources, lower line) right into tn's; the gate's line
# (metal3 at x = 4.8 + 0.8 k) rises to band_k in the channel
foreach k {3 2 1 0} {
    set nf [dict get $B($k) sw_nf]; set yc $BK($k,yc)
    mos XMsw$k n [expr {[dict get $B($k) sw_w] / double($nf)}] 0.15 $nf 0 $yc
    lassign [sd_lines XMsw$k] up lo
    r m2 [expr {-$XM0 - 1.6}] [lindex $up 0] [sx XMsw$k 0] [lindex $up 1]
    r m2 [sx XMsw$k $nf] [lindex $lo 0] [expr {$XM0 + 1.6}] [lindex $lo 1]
    vs 2 3 [expr {-$XM0 - 1.5}] [lindex $up 0] [expr {-$XM0 - 0.4}] [lindex $up 1]
    vs 2 3 [expr {$XM0 + 0.4}] [lindex $lo 0] [expr {$XM0 + 1.5}] [lindex $lo 1]
    gates XMsw$k w
    set xg [expr {4.8 + 0.8 * $k}]
    lassign $D(XMsw$k,pt) ta tb; set yg [expr {($ta + $tb) / 2.0}]
    r m1 [gx XMsw$k [expr {$nf - 1}]] $ta [expr {$xg + 0.13}] $tb
    pt 1 3 $xg $yg; v3w $xg $yg $CH(band$k); pt 2 3 $xg $CH(band$k)
}
set swring [ring p -5.6 [expr {$YBB + 0.6}] 8.0 [expr {$YB - 0.6}]]
# the inverters (band_k -> bandb_k): NMOS at x 10.5 (source to the switches'
# ring), PMOS at 17.0 in an n-well of their own (source to its ring, vdd);
# gate and output on metal2, each to the channel on its own metal3 line
set j 0
foreach k {3 2 1 0} {
    set yi [expr {$YB - 1.6 - 2.2 * $j}]; set yg [expr {$yi + 0.74}]
    mos XMinn$k n $S(inn_w) 0.15 1 10.5 $yi
    mos XMinp$k p $S(inp_w) 0.15 1 17.0 $yi
    v1 [sx XMinn$k 1] $yi; v1 [sx XMinp$k 0] $yi; h2 [sx XMinn$k 1] [sx XMinp$k 0] $yi 0.38
    r m1 8.2 [expr {$yi - 0.1}] [sx XMinn$k 0] [expr {$yi + 0.1}]
    r m1 [sx XMinp$k 1] [expr {$yi - 0.1}] 18.3 [expr {$yi + 0.1}]
    r m1 10.355 [lindex $D(XMinn$k,pt) 0] 10.645 [expr {$yg + 0.16}]
    v1 10.5 $yg; v1 17.0 $yg; h2 10.5 17.0 $yg 0.38
    set xb [expr {10.9 + 1.4 * $j}]; set xo [expr {$xb + 0.7}]
    pt 2 3 $xb $yg; v3w $xb $yg $CH(band$k); pt 2 3 $xb $CH(band$k)
    pt 2 3 $xo $yi; v3w $xo $yi $CH(bandb$k); pt 2 3 $xo $CH(bandb$k)
    incr j
}
set invring [ring n 16.2 [expr {$YB - 9.4}] 17.8 [expr {$YB - 0.4}]]

# ------------------------------------------------------------ core, tail, bias
set fwn [expr {$S(mn_w) / double($S(mn_nf))}]; set fwp [expr {$S(mp_w) / double($S(mp_nf))}]
set yP [expr {$YBB - 5.5 - $fwp / 2.0}]
pair XMp p $fwp $S(mp_nf) 0 $yP
set pr [ring n [expr {$PAIR(XMp,xa) - 0.3}] [expr {$yP - $fwp / 2.0 - 3.0}] [expr {$PAIR(XMp,xb) + 0.3}] [expr {$yP + $fwp / 2.0 + 3.0}]]
# vdd: the sources' columns up to a metal3 strap over the ring's top side,
# which runs on to the vdd column
set yv0 [lindex $pr 3]
r m3 [lindex $pr 0] [expr {$yv0 - 0.45}] [expr {$XV + 0.4}] [expr {$yv0 + 1.6}]
foreach x $PAIR(XMp,scols) { v3w $x [lindex $PAIR(XMp,smid) 0] $yv0 }
for {set x [expr {[lindex $pr 0] + 0.6}]} {$x < [lindex $pr 2] - 0.4} {set x [expr {$x + 2.0}]} { pt 1 3 $x [expr {$yv0 - 0.21}] }
set yN [expr {[lindex $pr 1] - 4.1 - $fwn / 2.0}]
pair XMn nl $fwn $S(mn_nf) 0 $yN
set nr [ring p [expr {$PAIR(XMn,xa) - 0.3}] [expr {$yN - $fwn / 2.0 - 3.0}] [expr {$PAIR(XMn,xb) + 0.3}] [expr {$yN + $fwn / 2.0 + 3.0}]]
arms XMp; arms XMn
# the tail (drain tail, gate iref, source nts) above its enable switch
# (nts, en, vss), a p-tap between them; the diode and its switch to the left
set fwt $S(tail_fw)
set yT [expr {[lindex $nr 1] - 2.21 - $fwt / 2.0}]
mos XMtail n $fwt $S(tail_l) [expr {int(round($S(tail_w) * $S(tail_m) / $fwt))}] 0 $yT
lassign [sd_lines XMtail] tup tlo
gates XMtail
set yE [expr {$yT - $fwt / 2.0 - 2.18 - $S(ten_fw) / 2.0}]
set ytap [expr {$yT - $fwt / 2.0 - 1.09}]
tapbar p [expr {-$D(XMtail,hx) - 0.5}] [expr {$ytap - 0.21}] [expr {$D(XMtail,hx) + 0.5}] [expr {$ytap + 0.21}]
mos XMten n $S(ten_fw) $S(ten_l) [expr {int(round($S(ten_w) * $S(ten_m) / $S(ten_fw)))}] 0 $yE
lassign [sd_lines XMten] eup elo
gates XMten w
mos XMdio n [expr {$S(dio_w) / 2.0}] $S(dio_l) 2 [expr {[sx XMten 0] - 2.4}] $yE
lassign [sd_lines XMdio] dup dlo
gates XMdio
mos XMden n [expr {$S(den_w) / 2.0}] $S(den_l) 2 [expr {[sx XMdio 0] - 1.9}] $yE
lassign [sd_lines XMden] nup nlo
gates XMden w
set tr [ring p [expr {-$D(XMtail,hx) - 0.5}] [expr {$yE - $S(ten_fw) / 2.0 - 1.5}] [expr {$D(XMtail,hx) + 0.5}] [expr {$yT + $fwt / 2.0 + 1.3}]]
# tail: the pair's source columns down to the tail's drains; nts: the
# tail's sources down to the enable switch's drains
foreach x $PAIR(XMn,scols) {
    v3w $x [lindex $PAIR(XMn,smid) 1] [lindex $tup 0]
    r via2 [expr {$x - 0.14}] [expr {[lindex $tup 0] + 0.06}] [expr {$x + 0.14}] [expr {[lindex $tup 1] - 0.06}]
}
for {set x -8.0} {$x <= 8.01} {set x [expr {$x + 4.0}]} {
    v3w $x [lindex $eup 0] [lindex $tlo 1]
    foreach l [list $tlo $eup] { r via2 [expr {$x - 0.14}] [expr {[lindex $l 0] + 0.06}] [expr {$x + 0.14}] [expr {[lindex $l 1] - 0.06}] }
}
# iref: the diode's gate bar to its drains, and on metal3 up to the tail's
set ta [lindex $D(XMdio,pt) 0]; set tta [lindex $D(XMtail,pt) 0]
set xg [gx XMdio 0]; set xg1 [gx XMdio 1]
v1 $xg [expr {$ta + 0.16}]
r m2 [expr {$xg - 0.16}] [lindex $dup 1] [expr {$xg + 0.16}] [expr {$ta + 0.29}]
foreach y [list $ta $tta] { r m1 [expr {$xg1 - 0.13}] $y [expr {$xg1 + 0.13}] [expr {$y + 0.66}]; pt 1 3 $xg1 [expr {$y + 0.5}] }
v3w $xg1 [expr {$ta + 0.5}] [expr {$tta + 0.5}]
set IREF [list $xg1 [expr {($ta + $tta) / 2.0}]]
# nds: the diode's sources to its switch's drains
set x0 [sx XMdio 0]
r m2 [expr {[sx XMden 2] + 0.3}] [lindex $nup 0] [expr {$x0 - 0.5}] [lindex $nup 1]
r m2 [expr {$x0 - 0.75}] [lindex $dlo 0] [expr {$x0 - 0.5}] [lindex $nup 1]
r m2 [expr {$x0 - 0.75}] [lindex $dlo 0] [expr {$x0 - 0.3}] [lindex $dlo 1]
# en: the two switches' gate links on a metal2 line below them
set yen [expr {[lindex $D(XMten,pb) 0] - 0.5}]
foreach nm {XMten XMden} {
    set xl [expr {[sx $nm 0] - 0.405}]
    r m1 [expr {$xl - 0.13}] [expr {$yen - 0.16}] [expr {$xl + 0.13}] [lindex $D($nm,pb) 1]; v1 $xl $yen
}
h2 [expr {[sx XMden 0] - 0.6}] [expr {[sx XMten 0] - 0.2}] $yen 0.3
set EN [list [expr {[sx XMden 0] - 0.405}] $yen]
# vss: the enable switches' sources out to the vss column
set yvs [list [lindex $elo 0] [expr {$yE - $S(den_w) / 4.0 - 0.9}]]
r m2 [expr {-$XC - 1.2}] [lindex $yvs 0] [sx XMten 0] [lindex $yvs 1]
r m2 [expr {[sx XMden 0] - 0.6}] [lindex $yvs 0] [expr {[sx XMden 0] - 0.3}] [lindex $nlo 1]
# the supply columns (metal3) beside the centre column, the rings tied to them
set ybotv [expr {[lindex $tr 1] - 1.0}]
v3w [expr {-$XV}] $ybotv [expr {$CH(vss) + 0.2}] 0.8
v3w $XV $ybotv [expr {$CH(vss) + 0.2}] 0.8
pt 2 3 [expr {-$XV}] $CH(vss); pt 2 3 $XV $CH(vdd)
foreach {rg side y} [list $swring w [expr {[lindex $swring 3] - 0.21}] $invring e [expr {[lindex $invring 1] + 0.8}] \
        $nr w $yN $tr w $yT $tr w $yE] {
    set x [expr {$side eq "w" ? [lindex $rg 0] + 0.21 : [lindex $rg 2] - 0.21}]
    set xc [expr {$side eq "w" ? -$XV : $XV}]
    v1 $x $y; h2 $x $xc $y; pt 2 3 $xc $y
}
pt 2 3 [expr {-$XV}] [expr {[lindex $yvs 0] + 0.7}]

# ------------------------------------------------------------ varactors
# Cca, Ccb's top plates on the column's strap, bottom plates (ga, gb) on
# metal3 to the groups' gate bars; below the well Rb at each inner gate (ga
# on metal4 past gb's metal3), Cs, Rs at the source/drain lines' outer ends.
set yc1 [expr {$ysb - 1.8}]
set xcm [expr {($XM0 + $XM1) / 2.0}]
foreach sg {-1 1} i {1 2} {
    set c $S(cca); set cl $S(cca_l); set c2 $S(ccb); set c2l $S(ccb_l)
    mim XCca$i $c $cl [expr {$sg * $xcm - ($c + 1.86) / 2.0}] [expr {$yc1 - $cl - 0.4}] [expr {$sg > 0}]
    set yb1 [expr {$yc1 - $cl - 2.2 - $c2l - 0.4}]
    mim XCcb$i $c2 $c2l [expr {$sg * $xcm - ($c2 + 1.86) / 2.0}] $yb1 [expr {$sg > 0}]
    set yA($i) [expr {$yc1 - $cl / 2.0 - 0.2}]; set yBv($i) [expr {$yb1 + $c2l / 2.0 + 0.2}]
    r m4 [expr {$sg * $xs0}] [expr {$ysb + 0.3}] [expr {$sg * $xs1}] [expr {$yb1 + 2.0}]
}
proc vside {sg i} {
    global S D R XM1 yA yBv TR
    set xv [expr {$sg * 48.5}]
    foreach g {a b} y [list $yA($i) $yBv($i)] n [list $S(va_n) $S(vb_n)] {
        set nm XMv$g$i
        mos $nm p $S(var_w) $S(var_l) $n $xv $y
        lassign [sd_lines $nm] up lo
        r m2 [sx $nm $n] [lindex $lo 0] [expr {[sx $nm $n] + 0.3}] [lindex $up 1]
        gates $nm
        set xg($g) [gx $nm [expr {$sg < 0 ? $n - 1 : 0}]]
        set yg($g) [expr {[lindex $D($nm,pt) 0] + 0.16}]
        pt 1 3 $xg($g) $yg($g); h3 $xg($g) [expr {$sg * ($XM1 - 2.0)}] $yg($g)
        set xo($g) [expr {$sg < 0 ? [sx $nm 0] : [sx $nm $n]}]
        set ysd($g) [expr {($y + [lindex $lo 0]) / 2.0 + 0.3}]
        pt 2 3 $xo($g) $ysd($g)
        lab sd$g$i metal2 $xo($g) $ysd($g); lab g$g$i metal3 [expr {$sg * ($XM1 - 2.3)}] $yg($g)
    }
    set rg [ring n [expr {$xv - 11.0}] [expr {$yBv($i) - 2.2}] [expr {$xv + 11.0}] [expr {$yA($i) + 2.2}]]
    foreach g {a b} {
        res XRb$g$i 0.35 $S(rb) $xg($g) [expr {[lindex $rg 1] - 3.3 - $S(rb) / 2.0}]
        pt 1 [expr {$g eq "a" ? 4 : 3}] {*}$R(XRb$g$i,top)
    }
    pt 3 4 $xg(a) $yg(a)
    r m4 [expr {$xg(a) - 0.25}] [lindex $R(XRba$i,top) 1] [expr {$xg(a) + 0.25}] $yg(a)
    v3w $xg(b) $yg(b) [lindex $R(XRbb$i,top) 1]
    set cs $S(cs); set yr [expr {[lindex $R(XRba$i,top) 1] - 1.5}]
    set xcs [expr {$sg * 46.5 - ($cs + 1.86) / 2.0}]
    mim XCsa$i $cs $cs $xcs [expr {$yr - $cs / 2.0 - 0.2}] [expr {$sg < 0}]
    r m4 [expr {$sg * 46.5}] [expr {$yr - 0.3}] $xg(a) [expr {$yr + 0.3}]
    r m4 [expr {$xg(a) - 0.25}] [expr {$yr - 0.3}] [expr {$xg(a) + 0.25}] $yg(a)
    set TR($i,csbot) [list [expr {$sg < 0 ? $xcs : $xcs + $cs + 1.86}] $yr]
    foreach g {a b} {
        res XRs$g$i 0.35 $S(rs) $xo($g) [expr {[lindex $rg 1] - 3.3 - $S(rs) / 2.0}]
        v3w $xo($g) $ysd($g) [lindex $R(XRs$g$i,top) 1]; pt 1 3 {*}$R(XRs$g$i,top)
        v1 {*}$R(XRs$g$i,bot)
    }
    set yrb [lindex $R(XRsa$i,bot) 1]; set xt [expr {$sg * 51.5}]
    h2 $xo(a) $xt $yrb
    pt 1 3 $xt [expr {[lindex $rg 1] + 0.21}]; v3w $xt [expr {[lindex $rg 1] + 0.21}] [expr {$yrb - 3.0}]; pt 2 3 $xt $yrb
    array set TR [list $i,vtune [list $xt [expr {$yrb - 3.0}]] $i,vba $R(XRba$i,bot) $i,vbh $R(XRbb$i,bot)]
}
vside -1 1
vside 1 2

# ------------------------------------------------------------ bank pull devices
# bit k's row: Mpd, Rpu in an odd number of series pieces of at most 10 um
# (a serpentine), Mpu in fingers of at most 4 um; band_k, bandb_k, vbz and
# vbl come down from the channel on metal4 lines.
proc pulls {sg ab} {
    global B BK CH XM1 D R ysb
    set xvz [expr {$sg * 43.5}]; set xvl [expr {$sg * 64.4}]
    r m4 [expr {$xvz - 0.25}] [expr {$ysb + 1.0}] [expr {$xvz + 0.25}] $CH(vbz)
    r m4 [expr {$xvl - 0.25}] [expr {$ysb + 1.0}] [expr {$xvl + 0.25}] $CH(vbl)
    pt 2 4 $xvz $CH(vbz); pt 2 4 $xvl $CH(vbl)
    foreach xt [list [expr {$sg * ($XM1 + 1.0)}] [expr {$sg * 65.6}]] {
        tapbar p [expr {$xt - 0.21}] [expr {$ysb + 0.5}] [expr {$xt + 0.21}] $CH(bandb0); v1 $xt $CH(vss)
    }
    foreach k {3 2 1 0} {
        set yc $BK($k,yc); set in [expr {$sg < 0 ? 1 : 0}]; set yd [expr {$yc + 2.0}]
        r m3 [expr {$sg * 45.4}] [expr {$yc - 1.4}] [expr {$sg * ($XM1 - 1.0)}] [expr {$yc + 0.2}]
        set xpd [expr {$sg * (38.6 + 0.9 * $k)}]
        mos XMpd$ab$k n 0.42 0.15 1 $xpd $yd
        set xi [sx XMpd$ab$k $in]; set xo [sx XMpd$ab$k [expr {1 - $in}]]; set xi2 [expr {$xi - $sg * 0.7}]
        v1 $xi $yd; h2 $xi $xi2 $yd 0.3; pt 2 3 $xi2 $yd; v3w $xi2 $yc $yd
        v1 $xo $yd; h2 $xo $xvz $yd 0.3; pt 2 4 $xvz $yd
        r m1 [expr {$xpd - 0.145}] [lindex $D(XMpd$ab$k,pt) 0] [expr {$xpd + 0.145}] [expr {$yc + 3.06}]
        pt 1 4 $xpd [expr {$yc + 2.9}]
        r m4 [expr {$xpd - 0.25}] [expr {$yc + 2.9}] [expr {$xpd + 0.25}] $CH(band$k); pt 2 4 $xpd $CH(band$k)
        set L [dict get $B($k) rpu]
        for {set np 1} {$L / $np > 10.0 || abs(round($L * 100.0 / $np) - $L * 100.0 / $np) > 1e-6} {incr np 2} {}
        set lp [expr {$L / $np}]; set xr [expr {$sg * (44.0 + ($lp + 4.16) / 2.0)}]
        for {set j 0} {$j < $np} {incr j} {
            set nm XRpu$ab${k}_$j
            res $nm 0.35 $lp $xr [expr {$yc - 1.0 - 1.2 * $j}] 1
            set hin($j) $R($nm,[expr {$sg < 0 ? "top" : "bot"}]); set hout($j) $R($nm,[expr {$sg < 0 ? "bot" : "top"}])
            if {$j > 0} {
                set p [expr {$j % 2 ? $hout([expr {$j - 1}]) : $hin([expr {$j - 1}])}]
                r m1 [expr {[lindex $p 0] - 0.125}] [expr {$yc - 1.0 - 1.2 * $j}] [expr {[lindex $p 0] + 0.125}] [lindex $p 1]
            }
        }
        pt 1 3 {*}$hin(0)
        set he $hout([expr {$np - 1}])
        set w [dict get $B($k) pu_w]; set nf [expr {int(ceil($w / 4.0 - 1e-9))}]
        set nm XMpu$ab$k
        mos $nm n [expr {$w / double($nf)}] 0.15 $nf [expr {$sg * 59.5}] [expr {$yc + 1.0}]
        lassign [sd_lines $nm] up lo
        if {$nf > 1} { gates $nm [expr {$sg < 0 ? "e" : "w"}] }
        r m2 [expr {$sg < 0 ? [sx $nm $nf] + 0.3 : [sx $nm 0] - 0.3}] [lindex $up 0] [expr {[lindex $he 0] - $sg * 0.3}] [lindex $up 1]
        pt 1 3 {*}$he; v3w [lindex $he 0] [lindex $he 1] [expr {[lindex $up 0] + 0.2}]; pt 2 3 [lindex $he 0] [expr {[lindex $up 0] + 0.2}]
        lab npu$ab$k metal2 [expr {[lindex $he 0] - $sg * 0.3}] [expr {([lindex $up 0] + [lindex $up 1]) / 2.0}]
        r m2 [expr {$sg < 0 ? [sx $nm 0] - 0.3 : [sx $nm $nf] + 0.3}] [lindex $lo 0] $xvl [lindex $lo 1]
        pt 2 4 $xvl [expr {([lindex $lo 0] + [lindex $lo 1]) / 2.0}]
        set xbb [expr {$sg * (61.0 + 0.8 * $k)}]
        lassign $D($nm,pt) a b
        set xgt [gx $nm [expr {$sg < 0 ? ($nf > 1 ? 1 : 0) : $nf - 1}]]
        r m1 [expr {min($xbb - 0.13, $xgt)}] $a [expr {max($xbb + 0.13, $xgt)}] $b
        r m1 [expr {$xbb - 0.13}] $a [expr {$xbb + 0.13}] [expr {$b + 0.35}]
        pt 1 4 $xbb [expr {$b + 0.19}]
        r m4 [expr {$xbb - 0.25}] [expr {$b + 0.19}] [expr {$xbb + 0.25}] $CH(bandb$k); pt 2 4 $xbb $CH(bandb$k)
    }
}
pulls -1 a
pulls 1 b

# ------------------------------------------------------------ gate MIMs, XCfix, busses
# Cg_k above the channel, clear of the busses (top plate band_k on a
# metal4 bar down to its line, bottom plate to the vss line); XCfix under
# the tail across the tank (top plate tp on metal4 to the left bus, the
# bottom plate's strip tn to the right one)
foreach k {0 1 2 3} x1 {-64.0 -50.0 -18.0 38.0} {
    set c [dict get $B($k) cg]; set xm [expr {$x1 + 0.4 + $c / 2.0}]; set xb [expr {$x1 + $c + 1.06}]
    mim XCg$k $c $c $x1 1.5 0
    r m4 [expr {$xm - 0.3}] [expr {$CH(band$k) - 0.25}] [expr {$xm + 0.3}] [expr {1.5 + $c / 2.0}]; pt 2 4 $xm $CH(band$k)
    vs 2 3 [expr {$xb - 0.25}] 1.6 [expr {$xb + 0.25}] 2.2; r m2 [expr {$xb - 0.25}] $CH(vss) [expr {$xb + 0.25}] 2.2
}
set YTOP [expr {1.5 + [dict get $B(0) cg] + 0.4}]
set yfx [expr {[lindex $tr 1] - 1.9 - $S(fix)}]
set hf [expr {($S(fix) + 1.86) / 2.0}]
mim XCfix $S(fix) $S(fix) [expr {-$hf}] $yfx 0 $S(fix_cov)
set yfm [expr {$yfx + $S(fix) / 2.0 + 0.2}]
r m4 [expr {-$XM1 + 1.0}] [expr {$yfm - 2.0}] [expr {-$hf + 1.9}] [expr {$yfm + 2.0}]
r m4 [expr {$hf - 0.45}] [expr {$yfm - 2.0}] [expr {$XM1 - 1.0}] [expr {$yfm + 2.0}]
foreach sg {-1 1} {
    vs 4 5 [expr {$sg * ($XM1 - 1.0)}] [expr {$yfm - 2.0}] [expr {$sg * ($XM0 + 1.0)}] [expr {$yfm + 2.0}]
    # the tank bus (metal5) over the MIM column, from the top edge to XCfix
    r m5 [expr {$sg * ($XM0 + 0.3)}] [expr {$yfm - 2.0}] [expr {$sg * ($XM1 - 0.3)}] $YTOP
}

# ------------------------------------------------------------ bias lines and the string
# metal2 lines below everything, one a bias net, joining both sides
set ylo [expr {min($yfx, [lindex $R(XRsa1,bot) 1] - 3.5, [lindex $R(XRba1,bot) 1]) - 1.5}]
set i 0
foreach n {vtune vba vbh vbl vbz vss} { set BL($n) [expr {$ylo - 0.9 * $i}]; h2 -66.0 66.0 $BL($n); incr i }
foreach sg {-1 1} i {1 2} {
    lassign $TR($i,vtune) x y; v3w $x $y $BL(vtune); pt 2 3 $x $BL(vtune)
    foreach n {vba vbh} { lassign $TR($i,$n) x y; pt 1 3 $x $y; v3w $x $y $BL($n); pt 2 3 $x $BL($n) }
    set x [expr {$sg * 64.4}]; r m4 [expr {$x - 0.25}] $BL(vbl) [expr {$x + 0.25}] [expr {$ysb + 1.2}]; pt 2 4 $x $BL(vbl)
    set x [expr {$sg * 65.2}]; r m4 [expr {$x - 0.25}] $BL(vbz) [expr {$x + 0.25}] $CH(vbz); pt 2 4 $x $BL(vbz); pt 2 4 $x $CH(vbz)
    # Cs's bottom plate (vss): metal2 out to a metal3 line at the edge
    lassign $TR($i,csbot) x y
    set xv2 [expr {$x - $sg * 0.8}]; set xe [expr {$sg * 63.0}]
    vs 2 3 [expr {$xv2 - 0.25}] [expr {$y - 0.25}] [expr {$xv2 + 0.25}] [expr {$y + 0.25}]
    h2 $xv2 $xe $y 0.5; pt 2 3 $xe $y; v3w $xe $y $BL(vss); pt 2 3 $xe $BL(vss)
}
v3w [expr {-$XV}] $ybotv $BL(vss) 0.8; pt 2 3 [expr {-$XV}] $BL(vss)
# the string, left to right: vss Ru4 vbz Ru3 vba Ru2 vbls Mben vbl Ru1 vbh
# Ru0 vdd (Ru0's vdd end under the vdd column); resistors level, Ru1 and
# Ru0 at Mben's drain line, Ru2..Ru4 at its source line; Mben in a p-tap ring
set ys [expr {$BL(vss) - 5.0}]
set x [expr {$XV + 1.05}]
foreach nm {XRu0 XRu1} L [list $S(ru0) $S(ru1)] n {vdd vbh} {
    set h [expr {($L + 4.16) / 2.0}]
    res $nm 1.41 $L [expr {$x - $h}] [expr {$ys + 1.2}] 1
    set NODE($n) $R($nm,top); set x [expr {$x - 2 * $h - 0.8}]
}
set NODE(vbl) $R(XRu1,bot)
set nfb $S(ben_nf)
mos XMben n [expr {$S(ben_w) / $nfb}] 0.15 $nfb [expr {$x - 2.12 - $nfb * 0.24}] $ys
lassign [sd_lines XMben] bup blo
gates XMben w
set hb [expr {$S(ben_w) / $nfb / 2.0}]
set br [ring p [expr {[sx XMben 0] - 0.9}] [expr {$ys - $hb - 1.6}] [expr {[sx XMben $nfb] + 0.6}] [expr {$ys + $hb + 0.8}]]
r m1 [lindex $R(XRu1,top) 0] [expr {$ys + 1.0}] [lindex $R(XRu0,bot) 0] [expr {$ys + 1.4}]
v1 {*}$NODE(vbl); h2 [lindex $NODE(vbl) 0] [sx XMben $nfb] [lindex $NODE(vbl) 1]
set x [expr {[lindex $br 0] - 1.0}]
foreach nm {XRu2 XRu3 XRu4} L [list $S(ru2) $S(ru3) $S(ru4)] n {vbls vba vbz} {
    set h [expr {($L + 4.16) / 2.0}]
    res $nm 1.41 $L [expr {$x - $h}] [expr {$ys - 1.2}] 1
    set NODE($n) $R($nm,top); set x [expr {$x - 2 * $h - 0.8}]
}
set NODE(vss) $R(XRu4,bot)
foreach a {XRu2 XRu3} b {XRu3 XRu4} { r m1 [lindex $R($b,top) 0] [expr {$ys - 1.4}] [lindex $R($a,bot) 0] [expr {$ys - 1.0}] }
v1 {*}$NODE(vbls); h2 [lindex $NODE(vbls) 0] [sx XMben 0] [lindex $NODE(vbls) 1]
foreach n {vbh vbl vba vbz vss} {
    lassign $NODE($n) x y
    if {$n eq "vbl"} { set x [expr {$x - 1.0}] }
    pt 1 3 $x $y; v3w $x $y $BL($n); pt 2 3 $x $BL($n)
}
lassign $NODE(vdd) x y
v3w $XV $ybotv $y 0.8; pt 1 3 $XV $y
# the decoupling MIMs below the string: top plates on metal4 up to their
# lines, bottom plates joined on metal3 to the string's vss end
set ycd [expr {$ys - 6.4 - $S(cd)}]
foreach n {vbz vba vbl vbh} xm {-46.0 -30.0 26.0 46.0} {
    set x1 [expr {$xm - 0.4 - $S(cd) / 2.0}]
    mim XCd$n $S(cd) $S(cd) $x1 $ycd 0
    r m4 [expr {$xm - 0.3}] [expr {$ycd + $S(cd) / 2.0}] [expr {$xm + 0.3}] $BL($n); pt 2 4 $xm $BL($n)
    r m3 $x1 [expr {$ycd - 1.0}] [expr {$x1 + $S(cd) + 1.86}] [expr {$ycd + 0.2}]
}
r m3 -56.0 [expr {$ycd - 1.0}] 52.0 [expr {$ycd - 0.4}]
lassign $NODE(vss) x y; v3w $x $y [expr {$ycd - 0.7}]
# en: from the enable switches' gate line down to Mben's gate link
lassign $EN x y
set xb [expr {[sx XMben 0] - 0.405}]; set yb [expr {[lindex $D(XMben,pb) 0] - 0.6}]
pt 2 3 $x $y; v3w $x $y [expr {$yb - 0.2}]; h3 [expr {$x - 0.2}] $xb $yb
r m1 [expr {$xb - 0.13}] [expr {$yb - 0.16}] [expr {$xb + 0.13}] [lindex $D(XMben,pb) 1]; pt 1 3 $xb $yb

# ------------------------------------------------------------ labels, output
# the ports in the .subckt's order, one label a net on metal of the top
# cell (tp, tn on the busses at the top edge); then the internal nets that
# the benches probe by name
set i 0
foreach {n layer x y} [list tp metal5 [expr {-$xcm}] [expr {$YTOP - 0.6}] tn metal5 $xcm [expr {$YTOP - 0.6}] \
        vtune metal2 -65.5 $BL(vtune) band0 metal2 -63.0 $CH(band0) band1 metal2 -63.0 $CH(band1) \
        band2 metal2 -63.0 $CH(band2) band3 metal2 -63.0 $CH(band3) en metal2 {*}$EN iref metal3 {*}$IREF \
        vdd metal3 $XV [expr {$CH(vdd) - 0.6}] vss metal3 [expr {-$XV}] [expr {$CH(vdd) - 0.6}]] {
    lab $n $layer $x $y [incr i]
}
foreach k {0 1 2 3} {
    lab bandb$k metal2 -63.0 $CH(bandb$k)
    lab ca$k metal3 [expr {-$XM1 + 0.5}] $BK($k,yc); lab cb$k metal3 [expr {$XM1 - 0.5}] $BK($k,yc)
}
foreach n {vba vbh vbl vbz} { lab $n metal2 -65.5 $BL($n) }
lab tail metal2 1.5 [expr {([lindex $tup 0] + [lindex $tup 1]) / 2.0}]
lab nts metal2 1.5 [expr {([lindex $tlo 0] + [lindex $tlo 1]) / 2.0}]
lab nds metal2 [gx XMdio 0] [expr {([lindex $dlo 0] + [lindex $dlo 1]) / 2.0}]
lab vbls metal2 [sx XMben 0] [expr {([lindex $blo 0] + [lindex $blo 1]) / 2.0}]
select top cell
lassign [box values] x1 y1 x2 y2
set wum [expr {($x2 - $x1) * 0.005}]; set hum [expr {($y2 - $y1) * 0.005}]
puts [format "vco: bounding box (%.2f, %.2f) to (%.2f, %.2f) um: %.2f x %.2f um, area %.0f um2" \
    [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}] $wum $hum [expr {$wum * $hum}]]
writeall force
gds write vco.gds
cd $here
quit -noprompt
