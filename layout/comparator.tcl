# ----------------------------------------------------------------------------
# comparator.tcl  Magic layout of the calibration comparator
# ----------------------------------------------------------------------------
# Kit generators and kit standard cells in rows; each row rises into a
# channel above it (metal1 lines to one metal2 trunk a net), and metal3 lines
# at the left edge join a net's trunks across channels. Rows from the bottom:
#   channel 0   the resistors' bottom heads come down into it
#   row 1       every resistor, arrays of vertical bars side by side; the
#               sinks' short ones stacked in one column at the right
#   channel 1   the resistors' top heads
#   row 2       stages 2-5, M6 and the kit buffer between kit taps, close
#               to the loads of their nodes
#   channel 2   row 2's nets from below, the pairs' drains and sources
#               from above; the sources also join their legs in channel 1
#               by metal3 lines in the gap between the wells
#   row 3       the two input pairs, ABBA with end dummies, each in an
#               isolated p-well (deep n-well, n-well ring and n-tap on VDD,
#               p-tap ring on the pair's tail)
#   channel 3   the pair gates, the tails and VDD
#   rows 4-7    the sinks, 10/8 um fingers: each device a quarter in each
#               row, the order mirrored from row to row (common centroid),
#               each row with its channel above it
# Units: um. Run by make from build/layout; writes comparator.mag and .gds.

set top comparator
addpath "$::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag"
file delete -force $top.mag $top.gds
load $top -silent
snap internal

# ---- drawing primitives -----------------------------------------------------

proc f {v} { return [format %.3fum [expr {round($v * 200.0) / 200.0}]] }
proc rect {layer x1 y1 x2 y2} {
    box [f $x1] [f $y1] [f $x2] [f $y2]
    paint $layer
}
proc cut {layer x y h} { rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
proc via1 {x y} { cut via1 $x $y 0.13 }
proc via2 {x y} { cut via2 $x $y 0.14 }
# metal3 line from a via2 at (x, y) up to a via2 on the trunk at yt
proc rise3 {x y yt} {
    rect metal3 [expr {$x-0.17}] [expr {$y-0.2}] [expr {$x+0.17}] [expr {$yt+0.2}]
    via2 $x $yt
}

# ---- kit cells: generate once, read back the geometry -----------------------

array set G {}
proc lbbox {layer} {
    select top cell
    set bb [box values]
    box values {*}$bb
    select clear
    select area $layer
    set s [select bbox]
    select clear
    if {$s eq ""} { return {} }
    set r {}
    foreach v $s { lappend r [expr {$v / 200.0}] }
    # an empty selection reads back as a point
    if {[lindex $r 2] - [lindex $r 0] < 0.02} { return {} }
    return $r
}
proc gen {dev args} {
    global G top
    set key "$dev $args"
    if {[info exists G($key)]} { return $G($key) }
    load $top
    box 0 0 0 0
    set c [magic::gencell_makecell sky130::$dev {*}$args]
    load $c
    set d [dict create name $c]
    # getcell puts the fixed bounding box, or else the paint's, on the box
    set fb {}
    if {[catch {property FIXED_BBOX} pf] || $pf eq ""} {
        select top cell
        set pf [box values]
    }
    foreach v $pf { lappend fb [expr {$v / 200.0}] }
    dict set d fb $fb
    foreach {k layer} {pd pdiff nd ndiff pc polycont m1 metal1 li locali nw nwell
                       res ppolyres xpc xpolycontact} {
        dict set d $k [lbbox $layer]
    }
    load $top
    set G($key) $d
    return $d
}
# place a generated cell with its own origin at (ox, oy)
proc place {d ox oy inst} {
    set fb [dict get $d fb]
    box [f [expr {$ox + [lindex $fb 0]}]] [f [expr {$oy + [lindex $fb 1]}]] \
        [f [expr {$ox + [lindex $fb 0]}]] [f [expr {$oy + [lindex $fb 1]}]]
    getcell [dict get $d name]
    identify $inst
}

# ---- rows and channels ------------------------------------------------------

set R {}            ;# riser requests into the next channel: {net kind x y}
set rowtop 0        ;# highest drawn y of the current row
set T {}            ;# trunks: {net y xmin xmax width}
array set WIDE {}   ;# trunk widths other than 0.3 um, for the next channel
proc req {net kind x y} { lappend ::R [list $net $kind $x $y] }
proc top_at {y} { if {$y > $::rowtop} { set ::rowtop $y } }
# height of a channel of n trunks, from its lower edge to its upper edge;
# extra is what its wide trunks add
proc chheight {n {extra 0.0}} { return [expr {1.0 + 0.6 * $n + 0.5 + $extra}] }

# one metal2 trunk a net; every request runs to its trunk, from below or
# from above. The channel starts 1 um over ybase (default: the row's top).
proc channel {{order {}} {ybase {}}} {
    global R T rowtop
    set nets $order
    foreach r $R {
        if {[lsearch -exact $nets [lindex $r 0]] < 0} {
            if {$ybase ne ""} { error "channel over $ybase: net [lindex $r 0] not in its list" }
            lappend nets [lindex $r 0]
        }
    }
    if {$ybase eq ""} { set ybase $rowtop }
    set y0 [expr {$ybase + 1.0}]
    set yc [expr {$y0 + 0.25}]
    foreach n $nets {
        set tw($n) [expr {[info exists ::WIDE($n)] ? $::WIDE($n) : 0.3}]
        set ty($n) [expr {$yc + $tw($n) / 2.0}]
        set yc [expr {$ty($n) + $tw($n) / 2.0 + 0.3}]
    }
    foreach n $nets { set lo($n) 1e9; set hi($n) -1e9 }
    # metal1 risers of different nets must not meet; those of one net meet
    # on the same line or not at all
    set spans {}
    foreach r $R {
        lassign $r n kind x y
        if {$kind eq "m1"} { lappend spans [list $n $x [expr {min($y, $ty($n))}] [expr {max($y, $ty($n))}]] }
    }
    set spans [lsort -real -index 1 $spans]
    for {set i 0} {$i < [llength $spans]} {incr i} {
        lassign [lindex $spans $i] n1 x1 a1 b1
        for {set j [expr {$i + 1}]} {$j < [llength $spans]} {incr j} {
            lassign [lindex $spans $j] n2 x2 a2 b2
            if {$x2 - $x1 > 0.4} break
            if {$a2 < $b1 + 0.4 && $a1 < $b2 + 0.4 && ($n1 ne $n2 || $x2 - $x1 > 0.001)} {
                error "risers of $n1 and $n2 meet at x $x1"
            }
        }
    }
    foreach r $R {
        lassign $r n kind x y
        set yt $ty($n)
        if {$x < $lo($n)} { set lo($n) $x }
        if {$x > $hi($n)} { set hi($n) $x }
        switch $kind {
            m1 { rect metal1 [expr {$x-0.115}] [expr {min($y, $yt-0.2)}] [expr {$x+0.115}] [expr {max($y, $yt+0.2)}]
                 rect metal1 [expr {$x-0.13}] [expr {$yt-0.2}] [expr {$x+0.13}] [expr {$yt+0.2}]
                 via1 $x $yt }
            st { rect metal1 [expr {$x-0.15}] [expr {$y-0.2}] [expr {$x+0.15}] [expr {$y+0.2}]
                 rect metal2 [expr {$x-0.14}] [expr {$y-0.2}] [expr {$x+0.14}] [expr {$y+0.2}]
                 via1 $x $y; via2 $x $y
                 rise3 $x $y $yt }
        }
    }
    foreach n $nets { if {$hi($n) > -1e8} { lappend T [list $n $ty($n) $lo($n) $hi($n) $tw($n)] } }
    set R {}
    array unset ::WIDE
    set rowtop [expr {$yc + 0.25}]
    return $rowtop
}

# ---- a MOS device from the kit generator, in its own guard ring -------------
# wt is the total width; nets: gate drain source body; fingers alternate
# source, drain, source, ...

set NW {}
proc mos {inst dev wt l nf x y nets} {
    lassign $nets g dn sn bn
    set w [expr {$wt / double($nf)}]
    set d [gen $dev w $w l $l nf $nf guard 1 topc 0 botc 1 viagr 100]
    set li [dict get $d li]
    set ox [expr {$x - [lindex $li 0]}]
    set oy [expr {$y - [lindex $li 1]}]
    place $d $ox $oy $inst
    set df [dict get $d pd]
    if {$df eq ""} { set df [dict get $d nd] }
    lassign $df dx1 dy1 dx2 dy2
    set p [expr {($dx2 - $dx1 - 0.29) / $nf}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$ox + $dx1 + 0.145 + $k * $p}]
        req [expr {$k % 2 ? $dn : $sn}] m1 $xs [expr {$oy + $dy2 - 0.05}]
    }
    # gate bar under the fingers, rising left of the device
    lassign [dict get $d pc] px1 py1 px2 py2
    set xg [expr {$x - 0.5}]
    rect metal1 [expr {$xg - 0.115}] [expr {$oy + $py1 - 0.03}] [expr {$ox + $px2 + 0.03}] [expr {$oy + $py2 + 0.03}]
    req $g m1 $xg [expr {$oy + $py1}]
    lassign [dict get $d m1] mx1 my1 mx2 my2
    req $bn m1 [expr {$ox + $mx2 - 0.115}] [expr {$oy + $my2 - 0.05}]
    top_at [expr {$oy + [lindex $li 3] + 0.3}]
    set nw [dict get $d nw]
    if {$nw ne ""} {
        lappend ::NW [list [expr {$ox + [lindex $nw 0]}] [expr {$oy + [lindex $nw 1]}] \
                           [expr {$ox + [lindex $nw 2]}] [expr {$oy + [lindex $nw 3]}]]
    }
    return [expr {$ox + [lindex $li 2]}]
}
# a row of devices left to right, 1.2 um apart
proc mosrow {x y devs} {
    foreach dv $devs { set x [expr {[mos {*}[linsert $dv 5 $x $y]] + 1.2}] }
    return $x
}
# one nwell over the PMOS devices of a row
proc nwell_row {} {
    if {[llength $::NW] == 0} return
    set b [lindex $::NW 0]
    foreach r $::NW {
        lset b 0 [expr {min([lindex $b 0], [lindex $r 0])}]
        lset b 1 [expr {min([lindex $b 1], [lindex $r 1])}]
        lset b 2 [expr {max([lindex $b 2], [lindex $r 2])}]
        lset b 3 [expr {max([lindex $b 3], [lindex $r 3])}]
    }
    rect nwell {*}$b
    set ::NW {}
}

set X0 0.0          ;# left edge of the rows; edge lines sit left of it

# ---- row 1: resistor arrays -------------------------------------------------
# An array is one generator cell of vertical bars in one guard ring (VSS);
# each bar is {top bottom} nets, D a dummy with both heads on VSS. Bottom
# heads come down into channel 0, top heads rise into channel 1; a bottom
# net marked ^ rises over its bar in metal3 to channel 1 instead. Arrays
# stand on one line, the loads of the fast nodes nearest the edge lines.

set RT {}           ;# requests of the top heads (channel 1)
set RB {}           ;# requests of the bottom heads (channel 0)
set NCH0 {VSS VDD tr tk}
set YR [expr {[chheight [llength $NCH0] 3.4] + 1.0}]

proc resarray {x dev w l bars} {
    global YR RT RB
    set n [llength $bars]
    set d [gen $dev l $l nx $n guard 1 viagr 100]
    lassign [dict get $d li] l1 l2 l3 l4
    set ox [expr {$x - $l1}]
    set oy [expr {$YR - $l2}]
    place $d $ox $oy XR[llength $RT]
    lassign [dict get $d res] r1 r2 r3 r4
    lassign [dict get $d xpc] c1 c2 c3 c4
    set q [expr {$n > 1 ? ($r3 - $r1 - $w) / ($n - 1.0) : 0.0}]
    for {set i 0} {$i < $n} {incr i} {
        set xb [expr {$ox + $r1 + $w / 2.0 + $i * $q}]
        set b [lindex $bars $i]
        if {$b eq "D"} { set b {VSS VSS} }
        lassign $b nt nb
        lappend RT [list $nt m1 $xb [expr {$oy + $c4 - 0.1}]]
        if {[string index $nb end] eq "^"} {
            lappend RT [list [string range $nb 0 end-1] st $xb [expr {$oy + $c2 + 0.35}]]
        } else {
            lappend RB [list $nb m1 $xb [expr {$oy + $c2 + 0.1}]]
        }
    }
    # the ring's metal1 side to VSS below
    lassign [dict get $d m1] m1a m1b m1c m1d
    lappend RB [list VSS m1 [expr {$ox + $m1c - 0.115}] [expr {$oy + $m1b + 0.05}]]
    top_at [expr {$oy + $l4 + 0.3}]
    return [expr {$ox + $l3 + 1.5}]
}

set r56 sky130_fd_pr__res_high_po_5p73
set r14 sky130_fd_pr__res_high_po_1p41
set r07 sky130_fd_pr__res_high_po_0p69

# RL2: three units a side about a centre dummy
set bars {D}
foreach c [split "PNN-PPN" ""] {
    lappend bars [switch $c { P {list e2p VDD} N {list e2n VDD} - {list D} }]
}
lappend bars D
set x [resarray $X0 $r07 0.69 177.08 $bars]
# RL3P, RX3 (e3n rises in metal3 over it), RL3N
set x [resarray $x $r07 0.69 105.01 {D {e3p VDD} {e3p e3n^} {e3n VDD} D}]
set x [resarray $x $r07 0.69 10.98 {D {s4a VDD} {s5 VDD} {s4b VDD} D}]
# RL1: seven units a side about a centre dummy, equal centroid and spread
set bars {D}
foreach c [split "PNPNNPN-PNPPNPN" ""] {
    lappend bars [switch $c { P {list d1p VDD} N {list d1n VDD} - {list D} }]
}
lappend bars D
set x [resarray $x $r14 1.41 205.24 $bars]
# RS: the four legs' units about a centre dummy, every leg centred on it
# (slots 1,8,12 / 2,9,10 / 3,5,13 / 4,6,11 of 13)
array set leg {A {srp tr} B {srn tr} C {skp tk} E {skn tk}}
set bars {D}
foreach c [split "ABCECE-ABBEAC" ""] { lappend bars [expr {$c eq "-" ? "D" : $leg($c)}] }
lappend bars D
set x [resarray $x $r56 5.73 220.87 $bars]
set x [resarray $x $r07 0.69 227.98 {{nb VDD}}]

# The sinks' resistors, every one VSS at its bottom head, stacked in one
# column and right-aligned, the largest currents lowest: each {length
# {top-head nets}}; D a dummy. The lowest array's bottom heads come down
# into channel 0; above it, bottom heads join their ring's metal1 side in
# metal1, and one 2 um metal1 line outside the rings joins the rings down to
# channel 0. Top heads rise in metal3 over the arrays above them (at the
# x offsets given), the top array's in metal1.
proc rescolumn {x specs} {
    global YR RT RB
    set y $YR
    set xr {}
    set k 0
    foreach sp $specs {
        lassign $sp l tops offs
        set n [llength $tops]
        set d [gen sky130_fd_pr__res_high_po_5p73 l $l nx $n guard 1 viagr 100]
        lassign [dict get $d li] l1 l2 l3 l4
        lassign [dict get $d res] r1 r2 r3 r4
        lassign [dict get $d xpc] c1 c2 c3 c4
        lassign [dict get $d m1] m1a m1b m1c m1d
        if {$xr eq ""} { set xr [expr {$x - $l1 + $l3}] }
        set ox [expr {$xr - $l3}]
        set oy [expr {$y - $l2}]
        place $d $ox $oy XRC$k
        set q [expr {$n > 1 ? ($r3 - $r1 - 5.73) / ($n - 1.0) : 0.0}]
        set last [expr {$k == [llength $specs] - 1}]
        for {set i 0} {$i < $n} {incr i} {
            set xb [expr {$ox + $r1 + 2.865 + $i * $q}]
            set nt [lindex $tops $i]
            if {$nt eq "D"} {
                # dummy: top head to the ring in li
                rect locali [expr {$xb - 0.5}] [expr {$oy + $c4 - 0.3}] [expr {$xb + 0.5}] [expr {$oy + $l4 - 0.05}]
            } elseif {$last} {
                lappend RT [list $nt m1 $xb [expr {$oy + $c4 - 0.1}]]
            } else {
                lappend RT [list $nt st [expr {$xb + [lindex $offs $i]}] [expr {$oy + $c4 - 0.35}]]
            }
            if {$k == 0} { lappend RB [list VSS m1 $xb [expr {$oy + $c2 + 0.1}]] }
        }
        if {$k > 0} {
            rect metal1 [expr {$ox + $r1 + 0.3}] [expr {$oy + $c2 + 0.2}] [expr {$ox + $m1c}] [expr {$oy + $c2 + 0.8}]
        }
        # the ring's side out to the column's VSS line
        rect metal1 [expr {$ox + $m1c - 0.3}] [expr {$oy + $l2 + 0.5}] [expr {$ox + $m1c + 0.6}] [expr {$oy + $l4 - 0.5}]
        set xv [expr {$ox + $m1c + 0.6}]
        if {$k == 0} { set yv0 [expr {$oy + $l2 + 0.5}] }
        set yv1 [expr {$oy + $l4 - 0.5}]
        set y [expr {$oy + $l4 + 1.5}]
        top_at [expr {$oy + $l4 + 0.3}]
        incr k
    }
    rect metal1 $xv $yv0 [expr {$xv + 2.0}] $yv1
    foreach dx {0.3 1.0 1.7} { lappend RB [list VSS m1 [expr {$xv + $dx}] [expr {$yv0 + 0.1}]] }
    return [expr {$xv + 2.0 + 1.5}]
}
set x [rescolumn $x {
    {13.41 {D smtr smtk D} {0 0 0 0}}
    {20.76 {smt2} {-2.0}}
    {28.1  {smt3} {0}}
    {42.79 {smt4} {2.0}}
    {86.88 {D smb0 sm6 D} {0 0 0 0}} }]

# channel 0 under the row, channel 1 over it
set restop $rowtop
set R $RB
# the supplies' trunks 2 um wide: every load and sink current runs in them
array set WIDE {VSS 2.0 VDD 2.0}
channel $NCH0 -1.0
set rowtop $restop
set R $RT
# trunks of the two sides of a stage apart, a quiet trunk between them
set y [expr {[channel {e2p VSS e2n nb e3p smtr e3n smtk d1p smt2 srp srn skp skn smt3 d1n
                       smt4 s4a s5 s4b smb0 sm6}] + 2.0}]

# ---- row 2: stages 2-5, M6 beside stage 5, then the kit buffer --------------
set nf sky130_fd_pr__nfet_01v8
set pf sky130_fd_pr__pfet_01v8
set x [mosrow $X0 $y [list \
    [list XM2A $nf 24 2.5 3 {d1n e2p t2 VSS}] \
    [list XM2B $nf 24 2.5 3 {d1p e2n t2 VSS}] \
    [list XM3A $nf 8 0.5 1 {e2n e3p t3 VSS}] \
    [list XM3B $nf 8 0.5 1 {e2p e3n t3 VSS}] \
    [list XM4A $nf 20 0.5 2 {e3n n4 t4 VSS}] \
    [list XM4B $nf 20 0.5 2 {e3p n4d t4 VSS}] \
    [list XM6  $nf 40 8 4   {nb o5 sm6 VSS}] ]]
set x [mosrow [expr {$x + 1.0}] $y [list \
    [list XML4A $pf 10 0.15 1 {n4d n4 s4a VDD}] \
    [list XML4B $pf 10 0.15 1 {n4d n4d s4b VDD}] \
    [list XM5   $pf 10 0.15 1 {n4 o5 s5 VDD}] ]]
nwell_row

# kit buffer between kit taps; rails extended to the left, where VPWR
# rises in metal1 and VGND in metal3
set xb [expr {$x + 4.0}]
set tap sky130_fd_sc_hd__tapvpwrvgnd_1
rect metal1 [expr {$xb - 2.6}] [expr {$y - 0.24}] $xb [expr {$y + 0.24}]
rect metal1 [expr {$xb - 1.0}] [expr {$y + 2.48}] $xb [expr {$y + 2.96}]
req VSS st [expr {$xb - 2.3}] $y
req VDD m1 [expr {$xb - 0.6}] [expr {$y + 2.9}]
box [f $xb] [f $y] [f $xb] [f $y]; getcell $tap; identify XT0
set xb [expr {$xb + 0.46}]
box [f $xb] [f $y] [f $xb] [f $y]; getcell sky130_fd_sc_hd__buf_2; identify XBUF
# A and X: a contact each, and a stack up to the channel
rect mcon [expr {$xb + 0.145}] [expr {$y + 1.105}] [expr {$xb + 0.315}] [expr {$y + 1.275}]
req o5 st [expr {$xb + 0.23}] [expr {$y + 1.19}]
rect mcon [expr {$xb + 1.145}] [expr {$y + 1.11}] [expr {$xb + 1.315}] [expr {$y + 1.28}]
req CMP st [expr {$xb + 1.23}] [expr {$y + 1.195}]
box [f [expr {$xb + 1.84}]] [f $y] [f [expr {$xb + 1.84}]] [f $y]; getcell $tap; identify XT1
top_at [expr {$y + 3.2}]

# ---- row 3: the input pairs in isolated p-wells -------------------------------
# D A B B A D, A and B halves of 8 fingers, 10/2 um; drains and sources
# come down into channel 2 (over row 2, whose gates they feed), gates on
# the top contact row rise into channel 3, away from the fast nets. The
# dummies' stripes and gates are one metal1 plate on the p-tap ring.
# Rings: p-tap 0.6 um outside the diffusion, n-well inner edge 0.8 um
# outside the p-tap, deep n-well 1.03 um further out.

# channel 2: row 2's nets from below, then d1 (both sides), then the pair
# sources from above; the fast nets each beside quiet ones
set NCH2 {CMP s4a o5 s4b n4 s5 n4d t4 e3p t3 e3n sm6 e2p t2 e2n VSS nb d1n VDD d1p
          srp srn skp skn}
set y2base $rowtop
set YP [expr {$y2base + [chheight [llength $NCH2]] + 4.5}]
set RU {}           ;# the pair row's requests into channel 3

proc pairwell {x y tail devs} {
    global RU
    set xc [expr {$x + 3.0}]
    set first 1
    set plates {}
    foreach dv $devs {
        lassign $dv inst nf g dn sn
        set d [gen sky130_fd_pr__nfet_01v8 w 10 l 2 nf $nf guard 0 topc 1 botc 0]
        lassign [dict get $d nd] dx1 dy1 dx2 dy2
        set li [dict get $d li]
        set ox [expr {$xc - $dx1}]
        set oy [expr {$y - [lindex $li 1]}]
        place $d $ox $oy $inst
        if {$first} { set xd1 [expr {$ox + $dx1}]; set first 0 }
        set xd2 [expr {$ox + $dx2}]
        set ytop [expr {$oy + [lindex $li 3]}]
        lassign [dict get $d pc] px1 py1 px2 py2
        set p [expr {($dx2 - $dx1 - 0.29) / $nf}]
        if {$g eq ""} {
            # dummy: stripes and gate row under one plate
            lappend plates [list [expr {$ox + $dx1 + 0.145}] [expr {$ox + $dx2 - 0.145}] \
                                 [expr {$oy + $dy1}] [expr {$oy + $py2 + 0.03}]]
        } else {
            for {set k 0} {$k <= $nf} {incr k} {
                set xs [expr {$ox + $dx1 + 0.145 + $k * $p}]
                req [expr {$k % 2 ? $dn : $sn}] m1 $xs [expr {$oy + $dy1 + 0.05}]
            }
            rect metal1 [expr {$ox + $px1 - 0.03}] [expr {$oy + $py1 - 0.03}] \
                        [expr {$ox + $px2 + 0.03}] [expr {$oy + $py2 + 0.03}]
            lappend RU [list $g m1 [expr {$ox + ($dx1 + $dx2) / 2.0}] [expr {$oy + $py2 - 0.05}]]
        }
        set xc [expr {$xd2 + 0.34}]
    }
    # p-tap ring on the tail, metal1 on both sides
    set rx1 [expr {$xd1 - 0.6}]; set rx2 [expr {$xd2 + 0.6}]
    set ry1 [expr {$y - 0.6}];   set ry2 [expr {$ytop + 0.6}]
    # the p-well under the pair, inside the n-well ring: Magic's sky130 tech
    # takes the substrate as all but dnwell and isosub, so p-well over dnwell
    # is a net of its own, named by the p-tap ring (read back from GDS, it
    # grows from the taps and the diffusion, which lie within 0.8 um)
    set dn1 [expr {$rx1 - 1.85}]; set dn2 [expr {$rx2 + 1.85}]
    set dm1 [expr {$ry1 - 1.85}]; set dm2 [expr {$ry2 + 1.85}]
    rect pwell [expr {$dn1 + 1.03}] [expr {$dm1 + 1.03}] [expr {$dn2 - 1.03}] [expr {$dm2 - 1.03}]
    box [f $rx1] [f $ry1] [f $rx2] [f $ry2]
    sky130::subconn_guard_draw
    foreach gx [list $rx1 $rx2] {
        rect locali [expr {$gx-0.2}] [expr {$ry1+0.45}] [expr {$gx+0.2}] [expr {$ry2-0.45}]
        rect mcon   [expr {$gx-0.1}] [expr {$ry1+0.65}] [expr {$gx+0.1}] [expr {$ry2-0.65}]
        rect metal1 [expr {$gx-0.2}] [expr {$ry1+0.25}] [expr {$gx+0.2}] [expr {$ry2-0.25}]
    }
    foreach pl $plates {
        lassign $pl a b c e
        if {$a - $xd1 < 1.0} { rect metal1 [expr {$rx1 - 0.2}] $c [expr {$b + 0.115}] $e } \
        else                 { rect metal1 [expr {$a - 0.115}] $c [expr {$rx2 + 0.2}] $e }
    }
    lappend RU [list $tail m1 $rx2 [expr {$ry2 - 0.3}]]
    # deep n-well with its n-well ring and n-tap (kit), metal1 on its right side
    box [f $dn1] [f $dm1] [f $dn2] [f $dm2]
    sky130::deep_nwell_draw
    set nx [expr {$dn2 + 0.03}]
    rect locali [expr {$nx-0.2}] [expr {$dm1+0.5}] [expr {$nx+0.2}] [expr {$dm2-0.5}]
    rect mcon   [expr {$nx-0.1}] [expr {$dm1+0.7}] [expr {$nx+0.1}] [expr {$dm2-0.7}]
    rect metal1 [expr {$nx-0.2}] [expr {$dm1+0.3}] [expr {$nx+0.2}] [expr {$dm2-0.3}]
    lappend RU [list VDD m1 $nx [expr {$dm2 - 0.35}]]
    top_at [expr {$dm2 + 0.4}]
    return [expr {$dn2 + 0.4}]
}

set pr {{XMRPa 8 VRP d1p srp} {XMRNa 8 VRN d1n srn} {XMRNb 8 VRN d1n srn} {XMRPb 8 VRP d1p srp}}
set pk {{XMKPa 8 VKP d1n skp} {XMKNa 8 VKN d1p skn} {XMKNb 8 VKN d1p skn} {XMKPb 8 VKP d1n skp}}
# the row stands 0.5 um right so that no stripe line meets a row 2 line
set x [pairwell [expr {$X0 + 0.5}] $YP tr [list {XDR0 2} {*}$pr {XDR1 2}]]
# the four source nets join their degeneration legs by metal3 lines in the
# gap between the wells, the same length of trunk from there to each pair,
# so that the wiring adds the same resistance to the R and the K legs
set XJ [expr {$x + 3.225}]
array set XJN [list srp [expr {$XJ - 1.05}] srn [expr {$XJ - 0.35}] skp [expr {$XJ + 0.35}] skn [expr {$XJ + 1.05}]]
set x [pairwell [expr {$x + 6.3}] $YP tk [list {XDK0 2} {*}$pk {XDK1 2}]]
set pairtop $rowtop

set ch2 [channel $NCH2 $y2base]
if {[expr {$ch2 + 1.65}] > $YP - 2.85} { error "channel 2 runs into the pair row" }
set rowtop $pairtop
set R $RU
set y [expr {[channel {tr VDD tk VRP VRN VKP VKN}] + 2.0}]

# ---- rows 4-7: the sinks, 10/8 um fingers -----------------------------------
# MTR 24, MTK 24, MT2 16, MT3 12, MT4 8, MB0 4 fingers: a quarter of each in
# each row, the order mirrored from row to row.

set sinks [list \
    [list XMTR $nf 60 8 6 {nb tr smtr VSS}] \
    [list XMTK $nf 60 8 6 {nb tk smtk VSS}] \
    [list XMT2 $nf 40 8 4 {nb t2 smt2 VSS}] \
    [list XMT3 $nf 30 8 3 {nb t3 smt3 VSS}] \
    [list XMT4 $nf 20 8 2 {nb t4 smt4 VSS}] \
    [list XMB0 $nf 10 8 1 {nb nb smb0 VSS}] ]
set sinknets {nb VSS tr tk t2 t3 t4 smtr smtk smt2 smt3 smt4 smb0}
foreach k {0 1 2 3} {
    set row {}
    foreach dv $sinks { lset dv 0 "[lindex $dv 0]_$k"; lappend row $dv }
    if {$k % 2} { set row [lreverse $row] }
    mosrow $X0 $y $row
    set y [expr {[channel $sinknets] + 2.0}]
}

# ---- edge lines: one metal3 line a net, joining its trunks; port labels -----

set ports {VRP VRN VKP VKN CMP VDD VSS}
set rows_of {}
foreach t $T { dict lappend rows_of [lindex $t 0] $t }
# nets whose trunks need a line, with their spans; lines whose spans do not
# meet share a track (left-edge packing, lowest first)
set spans {}
foreach n [dict keys $rows_of] {
    set ts [dict get $rows_of $n]
    if {[info exists XJN($n)]} {
        # a source net: its trunks to its line in the wells' gap
        set xj $XJN($n)
        set ylo 1e9; set yhi -1e9
        foreach t $ts {
            lassign $t nn ty lo hi tw
            rect metal2 [expr {min($lo, $xj) - 0.4}] [expr {$ty - $tw / 2.0}] [expr {max($hi, $xj) + 0.4}] [expr {$ty + $tw / 2.0}]
            via2 $xj $ty
            set ylo [expr {min($ylo, $ty)}]; set yhi [expr {max($yhi, $ty)}]
        }
        rect metal3 [expr {$xj - 0.17}] [expr {$ylo - 0.2}] [expr {$xj + 0.17}] [expr {$yhi + 0.2}]
        continue
    }
    if {[llength $ts] < 2 && [lsearch -exact $ports $n] < 0} {
        lassign [lindex $ts 0] nn ty lo hi tw
        rect metal2 [expr {$lo - 0.4}] [expr {$ty - $tw / 2.0}] [expr {$hi + 0.4}] [expr {$ty + $tw / 2.0}]
        continue
    }
    set ylo 1e9; set yhi -1e9
    foreach t $ts {
        lassign $t nn ty lo hi tw
        set ylo [expr {min($ylo, $ty - $tw / 2.0 + 0.15)}]
        set yhi [expr {max($yhi, $ty + $tw / 2.0 - 0.15)}]
    }
    lappend spans [list $n $ylo $yhi]
}
set tracks {}
set labels {}
foreach sp [lsort -real -index 1 $spans] {
    lassign $sp n ylo yhi
    set k 0
    while {$k < [llength $tracks] && [lindex $tracks $k] > $ylo - 1.5} { incr k }
    if {$k == [llength $tracks]} { lappend tracks $yhi } else { lset tracks $k $yhi }
    set xe [expr {$X0 - 4.0 - 0.7 * $k}]
    foreach t [dict get $rows_of $n] {
        lassign $t nn ty lo hi tw
        rect metal2 [expr {$xe - 0.4}] [expr {$ty - $tw / 2.0}] [expr {$hi + 0.4}] [expr {$ty + $tw / 2.0}]
        # a via2 every 0.6 um across the trunk
        set nv [expr {int(($tw - 0.3) / 0.6 + 1e-6) + 1}]
        for {set v 0} {$v < $nv} {incr v} { via2 $xe [expr {$ty + ($v - ($nv - 1) / 2.0) * 0.6}] }
    }
    rect metal3 [expr {$xe - 0.17}] [expr {$ylo - 0.5}] [expr {$xe + 0.17}] [expr {$yhi + 0.5}]
    if {[lsearch -exact $ports $n] >= 0} { lappend labels [list $n $xe $ylo] }
}
# ports in the schematic's order
foreach n $ports {
    set i [lsearch -exact -index 0 $labels $n]
    lassign [lindex $labels $i] nn xe ylo
    box [f [expr {$xe - 0.17}]] [f [expr {$ylo - 0.5}]] [f [expr {$xe + 0.17}]] [f [expr {$ylo + 0.5}]]
    label $n c metal3
    port make [expr {[lsearch -exact $ports $n] + 1}]
}

# ---- write ------------------------------------------------------------------

select top cell
puts "comparator bbox [box values]"
save $top
foreach d [array names G] { load [dict get $G($d) name]; save [dict get $G($d) name] }
load $top
gds write $top.gds
quit -noprompt
