# ----------------------------------------------------------------------------
# ref_divider.tcl  Magic layout of the calibration divider and its swap quad
# ----------------------------------------------------------------------------
# Kit generators and kit standard cells in rows, wired as layout/trim_dac.tcl
# wires its rows: each row rises into a channel above it, one metal2 trunk a
# net, and metal3 lines at the edges join a net's trunks across rows.
# Rows from the bottom: the 19 inner 5p73 units (one array, a dummy at each
# end); the quad's eight NMOS, each as four single fingers, and the two SWAP
# inverters between kit taps; the quad's eight PMOS in one nwell. The 1p41
# array of RT and the bottom leg (dummies at its ends) stands right of the
# quad through both of its rows and rises into the top channel.
# The quad sits in four equal groups, one for each output (VIP VIN VKP
# VKN), each a copy of the first moved along the row: a straight and a
# crossed switch, NMOS below PMOS, their output trunks on one track and one
# metal3 line a group up to its port. Taps are taken at the unit heads apart from the
# string's own current path, so wiring resistance does not enter k.
# Units: um. Run by make from build/layout; writes ref_divider.mag and .gds.

set top ref_divider
addpath "$::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag"
file delete -force $top.mag $top.gds
load $top -silent
snap internal

# ---- drawing primitives -----------------------------------------------------

proc f {v} { return [format %.3fum $v] }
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

set R {}            ;# riser requests of the current row: {net kind x y}
set rowtop 0        ;# highest drawn y of the current row
set T {}            ;# trunks: {net y xmin xmax}
proc req {net kind x y} { lappend ::R [list $net $kind $x $y] }
proc top_at {y} { if {$y > $::rowtop} { set ::rowtop $y } }

# one metal2 trunk a net above the row; every request runs to its trunk.
# An item of order that lists several nets puts them on one track (their
# spans must not meet).
proc channel {{order {}}} {
    global R T rowtop
    set items $order
    set named [concat {*}$order]
    foreach r $R {
        set n [lindex $r 0]
        if {[lsearch -exact $named $n] < 0} { lappend items [list $n]; lappend named $n }
    }
    set y0 [expr {$rowtop + 1.0}]
    set i 0
    foreach it $items {
        foreach n $it { set ty($n) [expr {$y0 + 0.4 + 0.6 * $i}]; set lo($n) 1e9; set hi($n) -1e9 }
        incr i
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
            m3 { via2 $x $y; rise3 $x $y $yt }
        }
    }
    foreach n $named { if {$hi($n) > -1e8} { lappend T [list $n $ty($n) $lo($n) $hi($n)] } }
    set R {}
    set rowtop [expr {$y0 + 0.6 * [llength $items] + 0.5}]
    return $rowtop
}

# ---- a MOS device from the kit generator, strapped by its risers ------------
# wt is the total width; nets: gate drain source body; fingers alternate
# source, drain, source, ...; returns the device's right edge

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
set NW {}

# ---- resistor arrays: bar centres, links, dummies ---------------------------

proc resbars {d ox n w} {
    lassign [dict get $d res] r1 r2 r3 r4
    set q [expr {($r3 - $r1 - $w) / ($n - 1.0)}]
    set xs {}
    for {set i 0} {$i < $n} {incr i} { lappend xs [expr {$ox + $r1 + $w / 2.0 + $i * $q}] }
    return $xs
}
# metal1 across two neighbouring heads, top or bottom
proc reslink {d oy xa xb top} {
    lassign [dict get $d res] r1 r2 r3 r4
    lassign [dict get $d xpc] c1 c2 c3 c4
    if {$top} { rect metal1 $xa [expr {$oy + $r4 + 0.3}] $xb [expr {$oy + $c4 - 0.3}] } \
    else      { rect metal1 $xa [expr {$oy + $c2 + 0.3}] $xb [expr {$oy + $r2 - 0.3}] }
}
# a head tied to the array's ring in li: top, bottom or both
proc restie {d oy xb {ends {1 0}}} {
    lassign [dict get $d li] l1 l2 l3 l4
    lassign [dict get $d xpc] c1 c2 c3 c4
    if {[lsearch $ends 1] >= 0} { rect locali [expr {$xb - 0.5}] [expr {$oy + $c4 - 0.3}] [expr {$xb + 0.5}] [expr {$oy + $l4 - 0.05}] }
    if {[lsearch $ends 0] >= 0} { rect locali [expr {$xb - 0.5}] [expr {$oy + $l2 + 0.05}] [expr {$xb + 0.5}] [expr {$oy + $c2 + 0.3}] }
}

set X0 0.0          ;# left edge of the rows; edge lines sit beside them
set y 0.0

# ---- row 1: the inner string, 19 units of 5p73 l = 5 ------------------------
# Bars 1-19 in series (bar 0 and 20 dummies), linked on top after odd bars
# and below after even ones: NKP on bar 1's lower head, NIP at the 6/7
# link, NIN at the 13/14 link, NKN on bar 19's upper head. At NKP and NKN
# the string's current (the _F lines) and the tap leave the head apart.

set ri [gen sky130_fd_pr__res_high_po_5p73 l 5 nx 21 guard 1 viagr 100]
lassign [dict get $ri li] l1 l2 l3 l4
set oxi [expr {$X0 - $l1}]
set oyi [expr {$y - $l2}]
place $ri $oxi $oyi XRI
set bi [resbars $ri $oxi 21 5.73]
for {set i 1} {$i < 19} {incr i} {
    reslink $ri $oyi [lindex $bi $i] [lindex $bi [expr {$i + 1}]] [expr {$i % 2}]
}
restie $ri $oyi [lindex $bi 0] {1 0}
restie $ri $oyi [lindex $bi 20] {1 0}
lassign [dict get $ri xpc] c1 c2 c3 c4
set yhi [expr {$oyi + $c4 - 0.1}]
set ylo [expr {$oyi + $c2 + 0.35}]
req NKP_F st [expr {[lindex $bi 1] - 1.5}] $ylo
req NKP   st [expr {[lindex $bi 1] + 1.5}] $ylo
req NIP   st [lindex $bi 6] $ylo
req NIN   m1 [lindex $bi 13] $yhi
req NKN_F m1 [expr {[lindex $bi 19] + 1.5}] $yhi
req NKN   m1 [expr {[lindex $bi 19] - 1.5}] $yhi
lassign [dict get $ri m1] m1a m1b m1c m1d
req VSS m1 [expr {$oxi + $m1c - 0.115}] [expr {$oyi + $m1d - 0.05}]
top_at [expr {$oyi + $l4 + 0.3}]
set y [expr {[channel {VSS NKP_F NKN_F NKP NIP NIN NKN}] + 1.5}]

# ---- RT and the bottom leg, 8 units of 1p41 l = 25.07 -----------------------
# Bar 1 is RT (VREF above, NKP below); bars 2-8 are RB1-RB7 in series, NKN
# on bar 2's upper head, VSS from bar 8's lower head to the ring. Placed
# beside the quad's rows; its lines wait for the top channel.

proc outer {x y} {
    set ro [gen sky130_fd_pr__res_high_po_1p41 l 25.07 nx 10 guard 1 viagr 100]
    lassign [dict get $ro li] k1 k2 k3 k4
    set oxo [expr {$x - $k1}]
    set oyo [expr {$y - $k2}]
    place $ro $oxo $oyo XRO
    set bo [resbars $ro $oxo 10 1.41]
    for {set i 2} {$i < 8} {incr i} {
        reslink $ro $oyo [lindex $bo $i] [lindex $bo [expr {$i + 1}]] [expr {$i % 2}]
    }
    restie $ro $oyo [lindex $bo 0] {1 0}
    restie $ro $oyo [lindex $bo 9] {1 0}
    restie $ro $oyo [lindex $bo 8] {0}
    lassign [dict get $ro xpc] c1 c2 c3 c4
    set r {}
    lappend r [list VREF  m1 [lindex $bo 1] [expr {$oyo + $c4 - 0.1}]]
    lappend r [list NKP_F st [lindex $bo 1] [expr {$oyo + $c2 + 0.35}]]
    lappend r [list NKN_F m1 [lindex $bo 2] [expr {$oyo + $c4 - 0.1}]]
    lassign [dict get $ro m1] m1a m1b m1c m1d
    lappend r [list VSS m1 [expr {$oxo + $m1c - 0.115}] [expr {$oyo + $m1d - 0.05}]]
    return [list $r [expr {$oyo + $k4 + 0.3}]]
}

# ---- the quad's groups ------------------------------------------------------
# group g: output, straight tap, crossed tap; straight switches conduct at
# SWAP = 0 (NMOS gate SWB, PMOS gate SWT), crossed ones at SWAP = 1

set groups {
    {VIP NIP NIN}
    {VIN NIN NIP}
    {VKP NKP NKN}
    {VKN NKN NKP}
}
set nfl sky130_fd_pr__nfet_01v8_lvt
set pfl sky130_fd_pr__pfet_01v8_lvt
set fgap 1.2                            ;# between devices of a row
set fpitch [expr {1.75 + $fgap}]        ;# single NMOS finger with its ring
set gw     [expr {8 * $fpitch}]         ;# group width
set xq     [expr {$X0 + 1.0}]           ;# first group

# ---- row 2: quad NMOS, W = 20 as four single fingers ------------------------
# At L = 0.15 the generator staggers a multi-finger gate's contacts, so
# each 4-finger device is drawn as four fingers with their own rings;
# LVS merges them into the schematic's device. Names: XN<out>S straight,
# XN<out>C crossed.

set g 0
foreach grp $groups {
    lassign $grp out ts tc
    set x [expr {$xq + $g * $gw}]
    foreach {kind gate tap} [list S SWB $ts C SWT $tc] {
        foreach h {A B C D} {
            mos XN$out$kind$h $nfl 5 0.15 1 $x $y [list $gate $tap $out VSS]
            set x [expr {$x + $fpitch}]
        }
    }
    incr g
}

# SWAP inverters at the row's right end: kit cells between kit taps, rails
# extended to the left, where VPWR rises in metal1 and VGND in metal3
proc swapcells {x y} {
    set inv sky130_fd_sc_hd__inv_1
    set tap sky130_fd_sc_hd__tapvpwrvgnd_1
    rect metal1 [expr {$x - 2.6}] [expr {$y - 0.24}] $x [expr {$y + 0.24}]
    rect metal1 [expr {$x - 1.0}] [expr {$y + 2.48}] $x [expr {$y + 2.96}]
    req VSS st [expr {$x - 2.3}] $y
    req VDD m1 [expr {$x - 0.6}] [expr {$y + 2.9}]
    box [f $x] [f $y] [f $x] [f $y]; getcell $tap; identify XT0
    set x [expr {$x + 0.46}]
    set k 1
    foreach {inst a yn} {XIS SWAP SWB XIT SWB SWT} {
        box [f $x] [f $y] [f $x] [f $y]; getcell $inv; identify $inst
        # A: contact, pad, stack
        rect mcon [expr {$x + 0.40}] [expr {$y + 1.11}] [expr {$x + 0.57}] [expr {$y + 1.28}]
        req $a st [expr {$x + 0.485}] [expr {$y + 1.195}]
        # Y: contact, pad, via, metal2 jog over the next tap, then up in metal3
        rect mcon [expr {$x + 0.85}] [expr {$y + 1.10}] [expr {$x + 1.02}] [expr {$y + 1.27}]
        rect metal1 [expr {$x + 0.785}] [expr {$y + 0.995}] [expr {$x + 1.085}] [expr {$y + 1.375}]
        via1 [expr {$x + 0.935}] [expr {$y + 1.185}]
        rect metal2 [expr {$x + 0.765}] [expr {$y + 1.035}] [expr {$x + 1.8}] [expr {$y + 1.335}]
        req $yn m3 [expr {$x + 1.61}] [expr {$y + 1.185}]
        set x [expr {$x + 1.38}]
        box [f $x] [f $y] [f $x] [f $y]; getcell $tap; identify XT$k
        set x [expr {$x + 0.46}]
        incr k
    }
    top_at [expr {$y + 3.2}]
}
swapcells [expr {$xq + 4 * $gw + 2.0}] $y
lassign [outer [expr {$xq + 4 * $gw + 2.0 + 3 * 0.46 + 2 * 1.38 + 3.0}] $y] RO rotop
set outs {VIP VIN VKP VKN}
set y [expr {[channel [list $outs SWB SWT VSS]] + 2.0}]

# ---- row 3: quad PMOS, W = 20 in four fingers, one nwell --------------------
# each group's straight and crossed device centred over its NMOS fingers;
# the row raised to the 1p41 array's top, so the top channel takes both
set pli [dict get [gen $pfl w 5.0 l 0.35 nf 4 guard 1 topc 0 botc 1 viagr 100] li]
set pw [expr {[lindex $pli 2] - [lindex $pli 0]}]
set y [expr {max($y, $rotop - 0.3 - ([lindex $pli 3] - [lindex $pli 1]))}]
set g 0
foreach grp $groups {
    lassign $grp out ts tc
    set x [expr {$xq + $g * $gw + ($gw - $fgap - 2 * $pw - $fgap) / 2.0}]
    set x [expr {[mos XP${out}S $pfl 20 0.35 4 $x $y [list SWT $ts $out VDD]] + $fgap}]
    mos XP${out}C $pfl 20 0.35 4 $x $y [list SWB $tc $out VDD]
    incr g
}
nwell_row
foreach r $RO { lappend R $r }
top_at $rotop
set y [expr {[channel [list $outs SWB SWT VDD]] + 1.0}]
set ytop $y

# ---- outputs: one trunk pair and one metal3 line a group --------------------

set ports {VREF SWAP VIP VIN VKP VKN VDD VSS}
proc portlabel {n x1 y1 x2 y2} {
    box [f $x1] [f $y1] [f $x2] [f $y2]
    label $n c metal3
    port make [expr {[lsearch -exact $::ports $n] + 1}]
}
set Tn {}
foreach t $T {
    lassign $t n ty lo hi
    if {[lsearch -exact $outs $n] < 0} { lappend Tn $t; continue }
    lappend ot($n) $t
}
set T $Tn
foreach n $outs {
    # the PMOS trunk (the later one) sets the line's place
    lassign [lindex $ot($n) end] nn ty lo hi
    set xo [expr {($lo + $hi) / 2.0}]
    set ylo 1e9
    foreach t $ot($n) {
        lassign $t nn ty lo hi
        rect metal2 [expr {min($lo, $xo) - 0.4}] [expr {$ty - 0.15}] [expr {max($hi, $xo) + 0.4}] [expr {$ty + 0.15}]
        via2 $xo $ty
        if {$ty < $ylo} { set ylo $ty }
    }
    rect metal3 [expr {$xo - 0.17}] [expr {$ylo - 0.5}] [expr {$xo + 0.17}] $ytop
    portlabel $n [expr {$xo - 0.17}] [expr {$ytop - 1.0}] [expr {$xo + 0.17}] $ytop
}

# ---- edge lines: one metal3 line a net, joining its trunks ------------------
# Inner joins run at the left edge, but NKN's current line at the right,
# beside the 1p41 array. VREF and SWAP leave at the left edge, VDD and VSS
# from their top trunks at the right; the port lines run up to the top edge,
# where every port is labelled in the schematic's order from the left.

set rows_of {}
set xmax -1e9
foreach t $T {
    dict lappend rows_of [lindex $t 0] $t
    if {[lindex $t 3] > $xmax} { set xmax [lindex $t 3] }
}
set spans {}
foreach n [dict keys $rows_of] {
    set ts [dict get $rows_of $n]
    if {[llength $ts] < 2 && [lsearch -exact $ports $n] < 0} {
        lassign [lindex $ts 0] nn ty lo hi
        rect metal2 [expr {$lo - 0.4}] [expr {$ty - 0.15}] [expr {$hi + 0.4}] [expr {$ty + 0.15}]
        continue
    }
    set ylo 1e9; set yhi -1e9
    foreach t $ts {
        set ty [lindex $t 1]
        if {$ty < $ylo} { set ylo $ty }
        if {$ty > $yhi} { set yhi $ty }
    }
    lappend spans [list $n $ylo $yhi [llength $ts]]
}
# a net's trunks (or its top trunk alone) out to a line at xe
proc edgeline {n xe ylo yhi {only {}}} {
    foreach t [dict get $::rows_of $n] {
        lassign $t nn ty lo hi
        if {$only ne "" && $ty != $only} continue
        rect metal2 [expr {min($xe, $lo) - 0.4}] [expr {$ty - 0.15}] [expr {max($xe, $hi) + 0.4}] [expr {$ty + 0.15}]
        via2 $xe $ty
    }
    rect metal3 [expr {$xe - 0.17}] [expr {$ylo - 0.5}] [expr {$xe + 0.17}] [expr {$yhi + 0.5}]
}
# inner lines share left tracks where their spans do not meet
set tracks {}
foreach sp [lsort -real -index 1 $spans] {
    lassign $sp n ylo yhi nt
    if {$n in {SWAP VREF NKN_F} || $nt < 2} continue
    set k 0
    while {$k < [llength $tracks] && [lindex $tracks $k] > $ylo - 1.5} { incr k }
    if {$k == [llength $tracks]} { lappend tracks $yhi } else { lset tracks $k $yhi }
    edgeline $n [expr {$X0 - 4.0 - 0.7 * $k}] $ylo $yhi
}
set kl [llength $tracks]
set xr [expr {$xmax + 3.0}]
lassign [lsearch -inline -index 0 $spans NKN_F] nn ylo yhi
edgeline NKN_F $xr $ylo $yhi
foreach {n side k} [list SWAP L 0 VREF L 1 VDD R 1 VSS R 2] {
    lassign [lsearch -inline -index 0 $spans $n] nn ylo yhi
    if {$side eq "L"} {
        set xe [expr {$X0 - 4.0 - 0.7 * ($kl + $k)}]
        edgeline $n $xe $ylo [expr {$ytop - 0.5}]
    } else {
        set xe [expr {$xr + 0.7 * $k}]
        edgeline $n $xe $yhi [expr {$ytop - 0.5}] $yhi
    }
    portlabel $n [expr {$xe - 0.17}] [expr {$ytop - 1.0}] [expr {$xe + 0.17}] $ytop
}

# ---- write ------------------------------------------------------------------

select top cell
puts "ref_divider bbox [box values]"
save $top
foreach d [array names G] { load [dict get $G($d) name]; save [dict get $G($d) name] }
load $top
gds write $top.gds
quit -noprompt
