# ----------------------------------------------------------------------------
# bias_gen.tcl  Magic layout of the constant-gm I0 generator
# ----------------------------------------------------------------------------
# Kit generators in rows; each row rises into a channel above it: source,
# drain and gate lines go straight up in metal1 (metal3 for stacked pins)
# to one metal2 trunk a net, and metal3 lines at the left edge join a net's
# trunks across rows and carry the ports. Rows from the bottom: the matched
# NMOS row (MN1, MN2, MND, MNO) in one VSS ring; RB's array; the PMOS
# mirror and its cascodes in one VDD ring, with the start-up devices and CS
# beside them.
# Units: um. Run by make from build/layout; writes bias_gen.mag and .gds.

set top bias_gen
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

# ---- tap ring: 0.17 um tap on the rectangle's outline, li all round, ---------
# contacts on every side, metal1 outside the left and right sides; risers
# from inside cross its top side in metal1 over li only

proc ring {tap x1 y1 x2 y2} {
    set h 0.085
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $tap [expr {$a-$h}] [expr {$b-$h}] [expr {$c+$h}] [expr {$d+$h}]
        rect locali [expr {$a-$h}] [expr {$b-$h}] [expr {$c+$h}] [expr {$d+$h}]
    }
    set tc [expr {$tap eq "psubdiff" ? "psubdiffcont" : "nsubdiffcont"}]
    rect $tc [expr {$x1+0.3}] [expr {$y1-$h}] [expr {$x2-0.3}] [expr {$y1+$h}]
    rect $tc [expr {$x1+0.3}] [expr {$y2-$h}] [expr {$x2-0.3}] [expr {$y2+$h}]
    rect $tc [expr {$x1-$h}] [expr {$y1+0.3}] [expr {$x1+$h}] [expr {$y2-0.3}]
    rect $tc [expr {$x2-$h}] [expr {$y1+0.3}] [expr {$x2+$h}] [expr {$y2-0.3}]
    rect locali [expr {$x1-0.55}] [expr {$y1-$h}] $x1 [expr {$y2+$h}]
    rect mcon   [expr {$x1-0.50}] [expr {$y1+0.5}] [expr {$x1-0.33}] [expr {$y2-0.5}]
    rect metal1 [expr {$x1-0.80}] [expr {$y1+0.3}] [expr {$x1-0.27}] [expr {$y2-0.3}]
    rect locali $x2 [expr {$y1-$h}] [expr {$x2+0.55}] [expr {$y2+$h}]
    rect mcon   [expr {$x2+0.33}] [expr {$y1+0.5}] [expr {$x2+0.50}] [expr {$y2-0.5}]
    rect metal1 [expr {$x2+0.27}] [expr {$y1+0.3}] [expr {$x2+0.80}] [expr {$y2-0.3}]
    # where the ring's net rises: the right side's metal1, at its top
    return [list [expr {$x2+0.535}] [expr {$y2-0.35}]]
}

# ---- a MOS device from the kit generator with its own ring ------------------
# wt is the total width; nets: gate drain source body; fingers alternate
# source, drain, source, ...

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
    return [expr {$ox + [lindex $li 2]}]
}

# ---- a row of kit devices inside a shared ring ------------------------------
# Each entry {inst cell cols}: cols lists the net of each source/drain column,
# left to right, "-" for a dummy, whose every terminal joins the ring through
# li on the side named by tie (b below, t above). Devices stand 0.53 um
# apart with their gate contacts in one line, which a metal1 bar joins; the
# bar rises at x = xg. x is the first diffusion's left edge, y the li's
# bottom. Returns the last diffusion's right edge.

proc unitrow {x y units gnet xg tie yring} {
    foreach u $units {
        lassign $u inst d cols
        set li [dict get $d li]
        set df [dict get $d pd]
        if {$df eq ""} { set df [dict get $d nd] }
        lassign $df dx1 dy1 dx2 dy2
        set ox [expr {$x - $dx1}]
        set oy [expr {$y - [lindex $li 1]}]
        place $d $ox $oy $inst
        set nf [expr {[llength $cols] - 1}]
        if {[lindex $cols 0] eq "-"} {
            # dummy: li over the whole device, out to the ring
            set ya [expr {$tie eq "b" ? $yring : $oy + [lindex $li 1]}]
            set yb [expr {$tie eq "b" ? $oy + [lindex $li 3] : $yring}]
            rect locali [expr {$ox + [lindex $li 0]}] $ya [expr {$ox + [lindex $li 2]}] $yb
        } else {
            set p [expr {($dx2 - $dx1 - 0.29) / $nf}]
            for {set k 0} {$k <= $nf} {incr k} {
                req [lindex $cols $k] m1 [expr {$ox + $dx1 + 0.145 + $k * $p}] [expr {$oy + $dy2 - 0.05}]
            }
            lassign [dict get $d pc] px1 py1 px2 py2
            set gx2 [expr {$ox + $px2 + 0.03}]
            set gy1 [expr {$oy + $py1 - 0.03}]
            set gy2 [expr {$oy + $py2 + 0.03}]
        }
        top_at [expr {$oy + [lindex $li 3] + 0.3}]
        set x [expr {$ox + $dx2 + 0.53}]
    }
    rect metal1 [expr {$xg - 0.115}] $gy1 $gx2 $gy2
    req $gnet m1 $xg [expr {$gy1 + 0.03}]
    return [expr {$x - 0.53}]
}

set X0 0.0          ;# left edge of the rows; edge lines sit left of it
set y 0.0
set nf sky130_fd_pr__nfet_01v8
set pf sky130_fd_pr__pfet_01v8

# ---- row 1: the matched NMOS row --------------------------------------------
# MN1, MND and MNO are copies of MN1 (gate VN, source VSS) and MN2 is 8 of
# them: 22 units of 2 fingers of 2.5/1 um, each its own diffusion, so every
# finger sees the same diffusion edges. MN2's source is NR, not VSS, which
# is why no two devices share a diffusion. Order, with a dummy unit x (all
# terminals on the ring) at each end:
#   x 2 2 O 2 2 D 2 2 1 2 2 | 2 2 1 2 2 D 2 2 O 2 2 x
# (2 = MN2, 1 = MN1, D = MND, O = MNO). The row is mirror-symmetric, so all
# four devices have their centroid at its centre, and each copy of MN1
# stands between two MN2 units, as MN1 itself does.

set un [gen $nf w 2.5 l 1 nf 2 guard 0 topc 0 botc 1]
set ud [gen $nf w 2.5 l 1 nf 2 guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
array set ncols {2 {NR NB NR} 1 {VSS VN VSS} D {VSS VPC VSS} O {VSS I0 VSS} x {- - -}}
array set nname {2 XMN2 1 XMN1 D XMND O XMNO x XDN}
set map1 "x22O22D2212222122D22O22x"
set xl [expr {$X0 + 0.8}]       ;# ring's left line
set yu [expr {$y + 2.0}]        ;# bottom of the units' li
set yb [expr {$yu - 0.4}]       ;# ring's bottom line
set units {}
for {set i 0} {$i < [string length $map1]} {incr i} {
    set c [string index $map1 $i]
    lappend units [list $nname($c)_$i [expr {$c eq "x" ? $ud : $un}] $ncols($c)]
}
set xrow [expr {$xl + 0.6}]
set xend [unitrow $xrow $yu $units VN [expr {$xrow + 2.87 + 0.265}] b $yb]
set yt [expr {$rowtop + 0.3}]
set vs [ring psubdiff $xl $yb [expr {$xend + 0.6}] $yt]
req VSS m1 {*}$vs
top_at [expr {$yt + 0.3}]
set xr1 [expr {$xend + 1.5}]
set y [expr {[channel {VSS NR NB VN VPC I0}] + 1.5}]

# ---- row 2: RB's array ------------------------------------------------------
# RB: one array of 11 bars of 2.85/7 um, bars 1-9 in series, wired here
# (NR on bar 1's top head, bar 9's bottom head on the ring), a dummy bar
# at each end with both heads on the ring.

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
# a head of bar xb to the ring in li: top or bottom
proc reshead {d ox oy xb top} {
    lassign [dict get $d li] l1 l2 l3 l4
    lassign [dict get $d xpc] c1 c2 c3 c4
    if {$top} { rect locali [expr {$xb - 0.5}] [expr {$oy + $c4 - 0.3}] [expr {$xb + 0.5}] [expr {$oy + $l4 - 0.05}] } \
    else      { rect locali [expr {$xb - 0.5}] [expr {$oy + $l2 + 0.05}] [expr {$xb + 0.5}] [expr {$oy + $c2 + 0.3}] }
}
set nrb 9
set rb [gen sky130_fd_pr__res_high_po_2p85 l 7 nx [expr {$nrb + 2}] guard 1 viagr 100]
lassign [dict get $rb li] l1 l2 l3 l4
set oxr [expr {$X0 - $l1}]
set oyr [expr {$y - $l2}]
place $rb $oxr $oyr XRB
set bl [resbars $rb $oxr $oyr [expr {$nrb + 2}]]
for {set i 1} {$i < $nrb} {incr i} { reslink $rb $oxr $oyr [lindex $bl $i] [lindex $bl [expr {$i + 1}]] [expr {$i % 2 == 0}] }
foreach i [list 0 [expr {$nrb + 1}]] {
    reshead $rb $oxr $oyr [lindex $bl $i] 1
    reshead $rb $oxr $oyr [lindex $bl $i] 0
}
reshead $rb $oxr $oyr [lindex $bl $nrb] 0
lassign [dict get $rb xpc] c1 c2 c3 c4
req NR m1 [lindex $bl 1] [expr {$oyr + $c4 - 0.1}]
lassign [dict get $rb m1] m1a m1b m1c m1d
req VSS m1 [expr {$oxr + $m1c - 0.115}] [expr {$oyr + $m1d - 0.05}]
top_at [expr {$oyr + $l4 + 0.3}]
set y [expr {[channel {VSS NR}] + 2.0}]

# ---- rows 3-4: PMOS mirror and cascodes in one VDD ring; start-up and CS ----
# Mirror row: MPA and MPB share one diffusion of 20 fingers of 4/1 um with
# the sources (VDD) between; the 11 drain columns run A B A B ... A, so
# MPA has the two end columns (one finger each) and four inner ones, MPB
# five inner ones: 10 fingers each, mirror-symmetric about the centre.
# Cascode row: MPAC and MPBC as 20 single fingers of 4/0.5 um, each its
# own diffusion, in the order ABBAABBAAB BAABBAABBA, source outward in
# each half, so the two have one centroid too. A single-finger dummy at
# each end of both matched groups; MPD left of the cascodes' dummy.

set yb [expr {$y}]              ;# ring's bottom line
set yu [expr {$yb + 0.5}]
set xl [expr {$X0 + 0.8}]
set pm [gen $pf w 4 l 1 nf 20 guard 0 topc 0 botc 1]
set pd1 [gen $pf w 4 l 1 nf 1 guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
set cols {}
for {set k 0} {$k <= 20} {incr k} {
    if {$k % 2} { lappend cols VDD } else { lappend cols [expr {($k / 2) % 2 ? "AB" : "AA"}] }
}
set xrow [expr {$xl + 0.6}]
set xend1 [unitrow $xrow $yu [list [list XDPA $pd1 {- -}] [list XMPAB $pm $cols] [list XDPB $pd1 {- -}]] \
    NB [expr {$xrow + [lindex [dict get $pd1 pd] 2] - [lindex [dict get $pd1 pd] 0] + 0.265}] b $yb]
set y2 [expr {[channel {AA AB VDD NB}] + 0.8}]

set pc1 [gen $pf w 4 l 0.5 nf 1 guard 0 topc 0 botc 1]
set pd2 [gen $pf w 4 l 0.5 nf 1 guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
set pmd [gen $pf w 10 l 2 nf 1 guard 0 topc 0 botc 1]
set units [list [list XMPD $pmd {VDD VPC}] [list XDPC $pd2 {- -}]]
set map4 "ABBAABBAABBAABBAABBA"
for {set i 0} {$i < 20} {incr i} {
    set c [string index $map4 $i]
    if {$c eq "A"} { set sd {AA VN} } else { set sd {AB NB} }
    if {$i >= 10} { set sd [lreverse $sd] }
    lappend units [list XMP${c}C_$i $pc1 $sd]
}
lappend units [list XDPD $pd2 {- -}]
set xrow [expr {$xl + 0.6}]
set ytr [expr {$y2 + 10.0 + 0.9}]
set xend2 [unitrow $xrow $y2 $units VPC [expr {$xrow - 0.265}] t $ytr]
set xrp [expr {max($xend1, $xend2) + 0.6}]
set vd [ring nsubdiff $xl $yb $xrp $ytr]
rect nwell [expr {$xl - 0.5}] [expr {$yb - 0.5}] [expr {$xrp + 0.5}] [expr {$ytr + 0.5}]
req VDD m1 {*}$vd
top_at [expr {$ytr + 0.6}]

# start-up devices right of the nwell, each in its own ring
set x [expr {$xrp + 3.0}]
foreach dv [list \
    [list XMS2 $nf 4 0.5 1 {VN ST VSS VSS}] \
    [list XMS3 $nf 1 1 1 {ST NB VSS VSS}] \
    [list XMS4 $nf 1 1 1 {ST VPC VSS VSS}] ] {
    set x [expr {[mos {*}[linsert $dv 5 $x [expr {$yb - 0.085}]]] + 1.2}]
}

# CS: top plate ST up from a metal4 stub, bottom plate VDD from the
# generator's metal4 strip
set cs [gen sky130_fd_pr__cap_mim_m3_1 w 20 l 20]
lassign [dict get $cs m3] a1 b1 a2 b2
set ox [expr {$x + 1.0 - $a1}]
set oy [expr {$yb - $b1}]
place $cs $ox $oy XCS
set ytop [expr {$oy + $b2}]
lassign [dict get $cs cap] c1 e1 c2 e2
set xc [expr {$ox + ($c1 + $c2) / 2.0}]
rect metal4 [expr {$xc - 0.3}] [expr {$oy + $e2 - 0.2}] [expr {$xc + 0.3}] [expr {$ytop + 0.2}]
req ST m4 $xc $ytop
req VDD m4 [expr {$ox + $a2 - 0.26}] [expr {$ytop - 0.3}]
top_at [expr {$ytop + 1.2}]
set y [expr {[channel {VDD AA AB VN NB VPC ST VSS}]}]

# ---- edge lines: one metal3 line a net, joining its trunks; port labels -----

set ports {I0 VDD VSS}
set rows_of {}
foreach t $T { dict lappend rows_of [lindex $t 0] $t }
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
    set pline($n) [list $xe $ylo]
}
# ports in the schematic's order, on the lines' lower ends
set idx 1
foreach n $ports {
    lassign $pline($n) xe ylo
    box [f [expr {$xe - 0.17}]] [f [expr {$ylo - 0.5}]] [f [expr {$xe + 0.17}]] [f [expr {$ylo + 0.5}]]
    label $n c metal3
    port make $idx
    incr idx
}

# ---- write ------------------------------------------------------------------

select top cell
puts "bias_gen bbox [box values]"
save $top
foreach d [array names G] { load [dict get $G($d) name]; save [dict get $G($d) name] }
load $top
gds write $top.gds
quit -noprompt
