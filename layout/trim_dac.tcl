# ----------------------------------------------------------------------------
# trim_dac.tcl  Magic layout of the bias DAC and references
# ----------------------------------------------------------------------------
# Kit generators and kit standard cells in rows; each row rises into a channel
# above it: source, drain and gate lines go straight up in metal1 (metal3 for
# stacked pins) to one metal2 trunk a net, and metal3 lines at the left edge
# join a net's trunks across rows. Rows from the bottom: MIMs, resistor
# string (above the small MIMs), NMOS and RQ, NMOS with the servo's pair
# and the code inverters, PMOS bank with the servo's folds and the bit
# switches, four rows of DAC units.
# Units: um. Run by make from build/layout; writes trim_dac.mag and .gds.

set top trim_dac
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
proc via3 {x y} { cut via3 $x $y 0.16 }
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
                       res ppolyres xpc xpolycontact m3 metal3 cap mimcapcontact} {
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

# one metal2 trunk a net above the row; every request runs to its trunk
proc channel {{order {}}} {
    global R T rowtop
    set nets $order
    foreach r $R { if {[lsearch -exact $nets [lindex $r 0]] < 0} { lappend nets [lindex $r 0] } }
    set y0 [expr {$rowtop + 1.0}]
    set i 0
    foreach n $nets { set ty($n) [expr {$y0 + 0.4 + 0.6 * $i}]; incr i }
    foreach n $nets { set lo($n) 1e9; set hi($n) -1e9 }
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
            m4 { rect metal4 [expr {$x-0.3}] $y [expr {$x+0.3}] [expr {$y+1.85}]
                 rect metal3 [expr {$x-0.17}] [expr {$y+1.4}] [expr {$x+0.17}] [expr {$y+1.8}]
                 via3 $x [expr {$y+1.6}]
                 rise3 $x [expr {$y+1.6}] $yt }
        }
    }
    foreach n $nets { if {$hi($n) > -1e8} { lappend T [list $n $ty($n) $lo($n) $hi($n)] } }
    set R {}
    set rowtop [expr {$y0 + 0.6 * [llength $nets] + 0.5}]
    return $rowtop
}

# ---- a MOS device from the kit generator, strapped by its risers ------------
# wt is the total width; nets: gate drain source body; fingers alternate
# source, drain, source, ...

proc mos {inst dev wt l nf x y nets {ring 1}} {
    lassign $nets g dn sn bn
    set w [expr {$wt / double($nf)}]
    if {$ring} {
        set d [gen $dev w $w l $l nf $nf guard 1 topc 0 botc 1 viagr 100]
    } else {
        set d [gen $dev w $w l $l nf $nf guard 0 topc 0 botc 1]
    }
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
    if {$ring} {
        lassign [dict get $d m1] mx1 my1 mx2 my2
        req $bn m1 [expr {$ox + $mx2 - 0.115}] [expr {$oy + $my2 - 0.05}]
    }
    set lt [expr {$oy + [lindex $li 3]}]
    top_at [expr {$lt + 0.3}]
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
    if {![info exists ::NW] || [llength $::NW] == 0} return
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

set X0 0.0          ;# left edge of the rows; edge lines sit left of it
set y 0.0

# ---- row 1: MIM decoupling at the bottom edge -------------------------------
# CP (55 x 55 um in the schematic) is a 2 x 2 array of 27.5 um squares;
# CP and CB1 both sit on VB1.

set cpw 27.5
set cp  [gen sky130_fd_pr__cap_mim_m3_1 w $cpw l $cpw nx 2 ny 2]
set cb2 [gen sky130_fd_pr__cap_mim_m3_1 w 22 l 22]
set cb1 [gen sky130_fd_pr__cap_mim_m3_1 w 16 l 16]
set x $X0
foreach {d inst net} [list $cp XCP VB1 $cb2 XCB2 VB2 $cb1 XCB1 VB1] {
    lassign [dict get $d m3] a1 b1 a2 b2
    set ox [expr {$x - $a1}]
    set oy [expr {$y - $b1}]
    place $d $ox $oy $inst
    set ytop [expr {$oy + $b2}]
    if {$inst eq "XCP"} {
        # top and bottom plates: the generator's metal4 stubs of both columns
        foreach xs [list [expr {-$cpw / 2 - 2.26}] [expr {$cpw / 2 + 0.8}]] { req $net m4 [expr {$ox + $xs}] [expr {$oy + $cpw + 1.4}] }
        foreach xs [list -0.86 [expr {$cpw + 2.2}]] { req VSS m4 [expr {$ox + $xs}] [expr {$oy + $cpw + 1.4}] }
        top_at [expr {$oy + $cpw + 2.5}]
    } else {
        lassign [dict get $d cap] c1 e1 c2 e2
        set xc [expr {$ox + ($c1 + $c2) / 2.0}]
        # top plate: a stub up out of the bottom plate
        rect metal4 [expr {$xc - 0.3}] [expr {$oy + $e2 - 0.2}] [expr {$xc + 0.3}] [expr {$ytop + 0.2}]
        req $net m4 $xc [expr {$ytop + 0.0}]
        req VSS m4 [expr {$ox + $a2 - 0.26}] [expr {$ytop - 0.3}]
        top_at [expr {$ytop + 1.2}]
    }
    set x [expr {$ox + $a2 + 3.0}]
    if {$inst eq "XCB2"} { set slot [list [expr {$ox + $a1}] [expr {$ytop + 3.0}]] }
}

# ---- the 4-unit string, one array above CB2 and CB1 ------------------------
# Dummy, bars 1-4, dummy, each bar one 2.85/7 um unit of RL's. VDD on bar
# 1's top head, Y on bar 4's.

proc resbars {d ox oy n {w 2.85}} {
    lassign [dict get $d res] r1 r2 r3 r4
    set q [expr {($r3 - $r1 - $w) / ($n - 1.0)}]
    set xs {}
    for {set i 0} {$i < $n} {incr i} { lappend xs [expr {$ox + $r1 + $w / 2.0 + $i * $q}] }
    return $xs
}
proc reslink {d ox oy xa xb top} {
    lassign [dict get $d res] r1 r2 r3 r4
    lassign [dict get $d xpc] c1 c2 c3 c4
    if {$top} { rect metal1 $xa [expr {$oy + $r4 + 0.3}] $xb [expr {$oy + $c4 - 0.3}] } \
    else      { rect metal1 $xa [expr {$oy + $c2 + 0.3}] $xb [expr {$oy + $r2 - 0.3}] }
}
proc resdummy {d ox oy xb} {
    lassign [dict get $d li] l1 l2 l3 l4
    lassign [dict get $d xpc] c1 c2 c3 c4
    rect locali [expr {$xb - 0.5}] [expr {$oy + $c4 - 0.3}] [expr {$xb + 0.5}] [expr {$oy + $l4 - 0.05}]
    rect locali [expr {$xb - 0.5}] [expr {$oy + $l2 + 0.05}] [expr {$xb + 0.5}] [expr {$oy + $c2 + 0.3}]
}
set rl [gen sky130_fd_pr__res_high_po_2p85 l 7 nx 6 guard 1 viagr 100]
lassign $slot sx sy
lassign [dict get $rl li] l1 l2 l3 l4
set oxl [expr {$sx - $l1}]
set oyl [expr {$sy - $l2}]
place $rl $oxl $oyl XRYA
set bl [resbars $rl $oxl $oyl 6]
for {set i 1} {$i < 4} {incr i} { reslink $rl $oxl $oyl [lindex $bl $i] [lindex $bl [expr {$i + 1}]] [expr {$i % 2 == 0}] }
lassign [dict get $rl xpc] c1 c2 c3 c4
foreach i {0 5} { resdummy $rl $oxl $oyl [lindex $bl $i] }
req VDD m1 [lindex $bl 1] [expr {$oyl + $c4 - 0.1}]
req Y m1 [lindex $bl 4] [expr {$oyl + $c4 - 0.1}]
lassign [dict get $rl m1] m1a m1b m1c m1d
req VSS m1 [expr {$oxl + $m1c - 0.115}] [expr {$oyl + $m1d - 0.05}]
top_at [expr {$oyl + $l4 + 0.3}]
set y [expr {[channel] + 1.5}]

# code inverters: kit cells between kit taps, rails extended to the left,
# where VPWR rises in metal1 and VGND in metal3
proc codecells {x y} {
    set inv sky130_fd_sc_hd__inv_1
    set tap sky130_fd_sc_hd__tapvpwrvgnd_1
    rect metal1 [expr {$x - 2.6}] [expr {$y - 0.24}] $x [expr {$y + 0.24}]
    rect metal1 [expr {$x - 1.0}] [expr {$y + 2.48}] $x [expr {$y + 2.96}]
    req VSS st [expr {$x - 2.3}] $y
    req VDD m1 [expr {$x - 0.6}] [expr {$y + 2.9}]
    box [f $x] [f $y] [f $x] [f $y]; getcell $tap; identify XT0
    set x [expr {$x + 0.46}]
    foreach b {4 3 2 1 0} {
        box [f $x] [f $y] [f $x] [f $y]; getcell $inv; identify XI$b
        # A: contact, pad, stack
        rect mcon [expr {$x + 0.40}] [expr {$y + 1.11}] [expr {$x + 0.57}] [expr {$y + 1.28}]
        req CODE$b st [expr {$x + 0.485}] [expr {$y + 1.195}]
        # Y: contact, pad, via, metal2 jog over the next tap, then up in metal3
        rect mcon [expr {$x + 0.85}] [expr {$y + 1.10}] [expr {$x + 1.02}] [expr {$y + 1.27}]
        rect metal1 [expr {$x + 0.785}] [expr {$y + 0.995}] [expr {$x + 1.085}] [expr {$y + 1.375}]
        via1 [expr {$x + 0.935}] [expr {$y + 1.185}]
        rect metal2 [expr {$x + 0.765}] [expr {$y + 1.035}] [expr {$x + 1.8}] [expr {$y + 1.335}]
        req CB$b m3 [expr {$x + 1.61}] [expr {$y + 1.185}]
        set x [expr {$x + 1.38}]
        box [f $x] [f $y] [f $x] [f $y]; getcell $tap; identify XT[expr {5 - $b}]
        set x [expr {$x + 0.46}]
    }
    top_at [expr {$y + 3.2}]
}

# ---- rows 2-3: NMOS mirrors, servo, stage references, tail diode, code path
# The 2-finger lvt devices are drawn as two single fingers, each with its
# own ring: at 0.15 um the generator staggers the gate contacts. The servo's
# pair is drawn XYYX and MB2 sits about MB3, for a common centroid.
# {inst model W l nf {gate drain source body}}, W the total width

set nf  sky130_fd_pr__nfet_01v8
set nfl sky130_fd_pr__nfet_01v8_lvt
set x [mosrow $X0 $y [list \
    [list XMSTX $nf 16 2 4 {NS SX VSS VSS}] \
    [list XMN1 $nf 8 2 2 {NS NS VSS VSS}] \
    [list XMSTY $nf 16 2 4 {NS SY VSS VSS}] \
    [list XMNB $nf 112 2 28 {NS Y VSS VSS}] ]]
# RQ: VQ on the top head, VQC from the bottom head up in metal3
set rq [gen sky130_fd_pr__res_high_po_1p41 l 7 nx 1 guard 1 viagr 100]
lassign [dict get $rq li] l1 l2 l3 l4
set ox [expr {$x - $l1}]
set oy [expr {$y - $l2}]
place $rq $ox $oy XRQ
lassign [dict get $rq xpc] c1 c2 c3 c4
set xc [expr {$ox + ($c1 + $c3) / 2.0}]
req VQ  m1 $xc [expr {$oy + $c4 - 0.1}]
req VQC st $xc [expr {$oy + $c2 + 0.35}]
lassign [dict get $rq m1] m1a m1b m1c m1d
req VSS m1 [expr {$ox + $m1c - 0.115}] [expr {$oy + $m1d - 0.05}]
top_at [expr {$oy + $l4 + 0.3}]
# RDG: two bars joined at the bottom heads, SX and SY on the top heads
set rd [gen sky130_fd_pr__res_high_po_0p69 l 15 nx 2 guard 1 viagr 100]
lassign [dict get $rd li] l1 l2 l3 l4
set ox [expr {$ox + [lindex [dict get $rq li] 2] + 1.2 - $l1}]
set oy [expr {$y - $l2}]
place $rd $ox $oy XRDG
set bd [resbars $rd $ox $oy 2 0.69]
reslink $rd $ox $oy [lindex $bd 0] [lindex $bd 1] 0
lassign [dict get $rd xpc] c1 c2 c3 c4
req SX m1 [lindex $bd 0] [expr {$oy + $c4 - 0.1}]
req SY m1 [lindex $bd 1] [expr {$oy + $c4 - 0.1}]
lassign [dict get $rd m1] m1a m1b m1c m1d
req VSS m1 [expr {$ox + $m1c - 0.115}] [expr {$oy + $m1d - 0.05}]
top_at [expr {$oy + $l4 + 0.3}]
set y [expr {[channel] + 1.5}]
set x [mosrow $X0 $y [list \
    [list XMN2 $nf 32 2 8 {NS VQC VSS VSS}] \
    [list XMMX $nf 4 1 1 {OX OX VSS VSS}] \
    [list XMMY $nf 4 1 1 {OX VB1 VSS VSS}] \
    [list XMSXA $nfl 10 0.5 1 {X FX SX VSS}] \
    [list XMSYA $nfl 10 0.5 1 {Y FY SY VSS}] \
    [list XMSYB $nfl 10 0.5 1 {Y FY SY VSS}] \
    [list XMSXB $nfl 10 0.5 1 {X FX SX VSS}] \
    [list XMB1A $nfl 5 0.15 1 {VB1 X VSS VSS}] \
    [list XMB1B $nfl 5 0.15 1 {VB1 X VSS VSS}] \
    [list XMB2A $nfl 5 0.15 1 {VB2 Z VSS VSS}] \
    [list XMB3A $nfl 5 0.15 1 {VC2 VB2 Z VSS}] \
    [list XMB3B $nfl 5 0.15 1 {VC2 VB2 Z VSS}] \
    [list XMB2B $nfl 5 0.15 1 {VB2 Z VSS VSS}] \
    [list XMC2 $nf 1.5 2 1 {VC2 VC2 VSS VSS}] \
    [list XMTD $nf 12 0.5 3 {ITAIL ITAIL VSS VSS}] ]]
# the code inverters at the row's right end
codecells [expr {$x + 2.0}] $y
set y [expr {[channel] + 2.0}]

# ---- rows 4-5: PMOS cascode bank, units of 2 x 2/0.5 um; servo folds; bit switches

set pf sky130_fd_pr__pfet_01v8
mosrow $X0 $y [list \
    [list XMP1   $pf 16 0.5 8  {VQ A1 VDD VDD}] \
    [list XMP1C  $pf 16 0.5 8  {VQC VQ A1 VDD}] \
    [list XMPFX  $pf 16 0.5 8  {VQ FX VDD VDD}] \
    [list XMPFY  $pf 16 0.5 8  {VQ FY VDD VDD}] \
    [list XMPB1  $pf 56 0.5 28 {VQ AB1 VDD VDD}] \
    [list XMPB1C $pf 56 0.5 28 {VQC X AB1 VDD}] \
    [list XMS0   $pf 1 0.15 1 {CB0 NS D0 VDD}] \
    [list XMS1   $pf 1 0.15 1 {CB1 NS D1 VDD}] \
    [list XMS2   $pf 1 0.15 1 {CB2 NS D2 VDD}] \
    [list XMS3   $pf 1 0.15 1 {CB3 NS D3 VDD}] \
    [list XMS4   $pf 1 0.15 1 {CB4 NS D4 VDD}] ]
nwell_row
set y [expr {[channel] + 2.0}]
mosrow $X0 $y [list \
    [list XMCFX  $pf 16 0.5 8  {VQC OX FX VDD}] \
    [list XMCFY  $pf 16 0.5 8  {VQC VB1 FY VDD}] \
    [list XMPT   $pf 28 0.5 14 {VQ AT VDD VDD}] \
    [list XMPTC  $pf 28 0.5 14 {VQC ITAIL AT VDD}] \
    [list XMPC   $pf 8 0.5 4   {VQ AC VDD VDD}] \
    [list XMPCC  $pf 8 0.5 4   {VQC VC2 AC VDD}] \
    [list XMPB2  $pf 56 0.5 28 {VQ AB2 VDD VDD}] \
    [list XMPB2C $pf 56 0.5 28 {VQC VB2 AB2 VDD}] ]
nwell_row
set y [expr {[channel] + 2.0}]

# ---- rows 6-9: DAC units, common centroid -----------------------------------
# 4 x 17 units of 2/4 um, symmetric through the array's centre, with a dummy
# (gate, drain, source at VDD) at both row ends: P reference diode (IREF),
# F fixed part (NS), 0-4 the bits, d inner dummy pair. Rows come in pairs
# about one channel: the lower row rises into it, the upper row (gates on top,
# shifted half a unit) comes down into it.

set map {
    "P4FP34P2PF4P3P4FP"
    "4P3FP41P0dP42PF34"
    "43FP24PdPP14PF3P4"
    "PF4P3P4FP2P43PF4P"
}
array set dnet {P IREF F NS 0 D0 1 D1 2 D2 3 D3 4 D4}
set UB [gen $pf w 2 l 4 nf 1 guard 0 topc 0 botc 1]
set UT [gen $pf w 2 l 4 nf 1 guard 0 topc 1 botc 0]
set RT [gen $pf w 2 l 4 nf 1 guard 1 topc 1 botc 0 viagr 100]
set RB [gen $pf w 2 l 4 nf 1 guard 1 topc 0 botc 1 viagr 100]
set pitch 5.2
set xe 5.4

proc nwof {d ox oy} {
    set nw [dict get $d nw]
    lappend ::NW [list [expr {$ox + [lindex $nw 0]}] [expr {$oy + [lindex $nw 1]}] \
                       [expr {$ox + [lindex $nw 2]}] [expr {$oy + [lindex $nw 3]}]]
}
# one row of units with its diffusion bottom at yd; dir 1 rises, -1 falls;
# returns the row's far edge
proc dacrow {rowmap yd dir name} {
    global UB UT RT RB pitch xe dnet X0
    if {$dir > 0} { set uc $UB; set dc $UT; set rc $RT } else { set uc $UT; set dc $UB; set rc $RB }
    set xr [expr {$X0 + 3.0 + ($dir < 0 ? $pitch / 2.0 : 0.0)}]
    lassign [dict get $uc pd] a1 b1 a2 b2
    set yt [expr {$yd + $b2 - $b1}]
    # the near edge (facing the channel) and where lines leave it
    if {$dir > 0} { set yn $yt; set yl [expr {$yt - 0.05}] } else { set yn $yd; set yl [expr {$yd + 0.05}] }
    set xs {}
    # end dummies with guard rings, which tie the row's well
    foreach {xd inst} [list $xr ${name}L [expr {$xr + 2 * $xe + 16 * $pitch}] ${name}R] {
        set oy [expr {$yd - [lindex [dict get $rc pd] 1]}]
        place $rc $xd $oy $inst
        lassign [dict get $rc m1] m1a m1b m1c m1d
        rect metal1 [expr {$xd + $a1}] [expr {min($yn - 0.3 * $dir, $yn + 0.45 * $dir)}] \
                    [expr {$xd + $m1c}] [expr {max($yn - 0.3 * $dir, $yn + 0.45 * $dir)}]
        req VDD m1 $xd [expr {$yn + 0.4 * $dir}]
        nwof $rc $xd $oy
        set far [expr {$oy + [lindex [dict get $rc li] [expr {$dir > 0 ? 1 : 3}]]}]
    }
    for {set j 0} {$j < 17} {incr j} {
        set ch [string index $rowmap $j]
        set xu [expr {$xr + $xe + $j * $pitch}]
        if {$ch eq "d"} {
            set oy [expr {$yd - [lindex [dict get $dc pd] 1]}]
            place $dc $xu $oy ${name}D$j
            rect metal1 [expr {$xu + $a1 + 0.03}] [expr {min($yn - 0.3 * $dir, $yn + 0.45 * $dir)}] \
                        [expr {$xu + $a2 - 0.03}] [expr {max($yn - 0.3 * $dir, $yn + 0.45 * $dir)}]
            req VDD m1 $xu [expr {$yn + 0.4 * $dir}]
            lappend xs $xu
            nwof $dc $xu $oy
        } else {
            set oy [expr {$yd - [lindex [dict get $uc pd] 1]}]
            place $uc $xu $oy ${name}U$j
            req VDD m1 [expr {$xu + $a1 + 0.145}] $yl
            req $dnet($ch) m1 [expr {$xu + $a2 - 0.145}] $yl
            lappend xs [expr {$xu + $a1 + 0.145}]
            lassign [dict get $uc pc] p1 q1 p2 q2
            set gy1 [expr {$oy + $q1 - 0.03}]
            set gy2 [expr {$oy + $q2 + 0.03}]
            nwof $uc $xu $oy
        }
    }
    # n-tap strip between the units and the channel, tied at every VDD line
    set xa [expr {$xr + $xe - 2.0}]
    set xb [expr {$xr + $xe + 16 * $pitch + 2.0}]
    set t1 [expr {$yn + 0.85 * $dir}]
    set t2 [expr {$yn + 1.30 * $dir}]
    set tc [expr {($t1 + $t2) / 2.0}]
    rect nsubdiff $xa [expr {min($t1, $t2)}] $xb [expr {max($t1, $t2)}]
    rect locali [expr {$xa + 0.05}] [expr {$tc - 0.175}] [expr {$xb - 0.05}] [expr {$tc + 0.175}]
    rect nsc [expr {$xa + 0.2}] [expr {$tc - 0.085}] [expr {$xb - 0.2}] [expr {$tc + 0.085}]
    lappend ::NW [list [expr {$xa - 0.2}] [expr {min($yn, $yn + 1.5 * $dir)}] [expr {$xb + 0.2}] [expr {max($yn, $yn + 1.5 * $dir)}]]
    foreach xv $xs {
        if {$xv < $xa + 0.3} continue
        rect mcon [expr {$xv - 0.085}] [expr {$tc - 0.085}] [expr {$xv + 0.085}] [expr {$tc + 0.085}]
    }
    # gate bar along the far side, joined to IREF between units 8 and 9
    rect metal1 [expr {$xr + $xe - 2.0}] $gy1 [expr {$xr + $xe + 16 * $pitch + 2.0}] $gy2
    req IREF m1 [expr {$xr + $xe + 8.5 * $pitch}] [expr {$dir > 0 ? $gy1 : $gy2}]
    nwell_row
    if {$dir > 0} { top_at [expr {$yn + 1.8}] }
    return [expr {$dir > 0 ? $yn + 1.8 : max($far, $gy2)}]
}

set dacnets {VDD IREF NS D0 D1 D2 D3 D4}
foreach {m1 m2} $map {r1 r2} {A B C D} {
    dacrow $m1 [expr {$y + 2.0}] 1 XA$r1
    set chtop [expr {$rowtop + 1.0 + 0.6 * [llength $dacnets] + 0.5}]
    set far [dacrow $m2 [expr {$chtop + 0.5 + 1.3}] -1 XA$r2]
    channel $dacnets
    set y [expr {$far + 2.0}]
}

# ---- edge lines: one metal3 line a net, joining its trunks; port labels -----

set ports {IREF CODE4 CODE3 CODE2 CODE1 CODE0 VB1 VB2 VC2 ITAIL VDD VSS}
set rows_of {}
foreach t $T { dict lappend rows_of [lindex $t 0] $t }
# nets whose trunks need a line, with their spans; lines whose spans do not
# meet share a track (left-edge packing, lowest first)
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
    lappend spans [list $n $ylo $yhi]
}
set tracks {}
foreach sp [lsort -real -index 1 $spans] {
    lassign $sp n ylo yhi
    set k 0
    while {$k < [llength $tracks] && [lindex $tracks $k] > $ylo - 1.5} { incr k }
    if {$k == [llength $tracks]} { lappend tracks $yhi } else { lset tracks $k $yhi }
    set xe [expr {$X0 - 4.0 - 0.7 * $k}]
    foreach t [dict get $rows_of $n] {
        lassign $t nn ty lo hi
        rect metal2 [expr {$xe - 0.4}] [expr {$ty - 0.15}] [expr {$hi + 0.4}] [expr {$ty + 0.15}]
        via2 $xe $ty
    }
    rect metal3 [expr {$xe - 0.17}] [expr {$ylo - 0.5}] [expr {$xe + 0.17}] [expr {$yhi + 0.5}]
    if {[lsearch -exact $ports $n] >= 0} {
        box [f [expr {$xe - 0.17}]] [f [expr {$ylo - 0.5}]] [f [expr {$xe + 0.17}]] [f [expr {$ylo + 0.5}]]
        label $n c metal3
        port make
    }
}

# ---- write ------------------------------------------------------------------

select top cell
puts "trim_dac bbox [box values]"
save $top
foreach d [array names G] { load [dict get $G($d) name]; save [dict get $G($d) name] }
load $top
gds write $top.gds
quit -noprompt
