# ----------------------------------------------------------------------------
# stage1.tcl  Magic layout of stage1: input device, replica pair, loads
# ----------------------------------------------------------------------------
# Run in build/layout by `make build/layout/stage1.gds`; writes stage1.mag,
# the kit's device cells and stage1.gds. Units are um, origin at the centre
# of the transistor row.
#
# Transistor row, common centroid about x = 0, one guard ring:
#   DUM  M1 x4  MRPa MRNa | MRNb MRPb  M1 x4  DUM
# Row wiring: m1 finger straps and gate straps, m2 local straps over the
# fingers, m3 replica gate spines and exits, m4 D1/S1 across the row. M1's
# stripes carry metal1 only where they are strapped (D1 above the row's
# middle, S1 below), so D1's and S1's metal1 never run side by side.
# Resistor units are res_high_po_2p85 l = 7 um, body-dominated.
# Resistor array above (RL and RS units interleaved, dummies at the ends),
# MT below the replica, RB1 below the left half.

# ---- counts and sizes --------------------------------------------------------
set NRL     12      ;# RL units in parallel
set NRS     3       ;# RS units a side
set NRD     1       ;# resistor dummies at each end
set NF_M1   96      ;# M1 fingers
set NF_GRP  12      ;# M1 fingers a group
set NF_R    12      ;# replica fingers a device, split in two halves
set NF_DUM  2       ;# dummy fingers at each end of the row
set NF_MT   72      ;# tail fingers
set WF      5.0     ;# finger width, M1 and replica
set P       0.48    ;# finger pitch at L 0.15 (generator)
set GAP     0.34    ;# diffusion gap between devices of the row
set RPITCH  3.33    ;# res_high_po 2p85 unit pitch (generator)
set RLEN    7.0     ;# RL and RS unit length
set VCOV    45      ;# M1 stripe metal1, % of the stripe from its strapped end

# ---- drawing helpers ---------------------------------------------------------
proc snap5 {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc bx {x1 y1 x2 y2} {
    box [snap5 $x1]um [snap5 $y1]um [snap5 $x2]um [snap5 $y2]um
}
proc wire {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }
# via area with both metals e um around it
proc via {cut lo hi x1 y1 x2 y2 e} {
    wire $lo [expr {$x1-$e}] [expr {$y1-$e}] [expr {$x2+$e}] [expr {$y2+$e}]
    wire $hi [expr {$x1-$e}] [expr {$y1-$e}] [expr {$x2+$e}] [expr {$y2+$e}]
    wire $cut $x1 $y1 $x2 $y2
}
proc v12 {x1 y1 x2 y2 {e 0.1}} { via via1 m1 m2 $x1 $y1 $x2 $y2 $e }
proc v23 {x1 y1 x2 y2 {e 0.1}} { via via2 m2 m3 $x1 $y1 $x2 $y2 $e }
proc v34 {x1 y1 x2 y2 {e 0.1}} { via via3 m3 m4 $x1 $y1 $x2 $y2 $e }
proc pin {name layer x1 y1 x2 y2} {
    bx $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
proc place {cell x y {orient 0}} {
    box 0 0 0 0
    if {$orient == 0} {
        getcell $cell child 0 0 parent [snap5 $x]um [snap5 $y]um
    } else {
        getcell $cell $orient child 0 0 parent [snap5 $x]um [snap5 $y]um
    }
}

# ---- kit devices -------------------------------------------------------------
file delete -force stage1.mag stage1.gds
load stage1
box 0 0 0 0
set lvt sky130::sky130_fd_pr__nfet_01v8_lvt
# the generator's drain stripes are the even ones, S1 here, strapped below
set cGRP [magic::gencell_makecell $lvt w $WF l 0.15 nf $NF_GRP guard 0 viadrn +$VCOV viasrc -$VCOV]
set cHALF [magic::gencell_makecell $lvt w $WF l 0.15 nf [expr {$NF_R/2}] guard 0]
set cDUM [magic::gencell_makecell $lvt w $WF l 0.15 nf $NF_DUM guard 0]
set cMT [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 4 l 0.5 nf $NF_MT guard 1]
set NRES [expr {2*$NRD + $NRL + 2*$NRS}]
set cRES [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_2p85 l $RLEN nx $NRES]
set cRB [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 l 20 nx 1]
load stage1

# ---- transistor row ----------------------------------------------------------
# device width (diffusion) for nf fingers
proc dw {nf} { return [expr {$nf * 0.48 + 0.29}] }
set NGRP [expr {$NF_M1 / $NF_GRP}]
set half [expr {$NF_R / 2}]
# row from the left: kind, cell, nf
set row [list [list DUM $cDUM $NF_DUM]]
for {set i 0} {$i < $NGRP/2} {incr i} { lappend row [list M1 $cGRP $NF_GRP] }
lappend row [list RP $cHALF $half] [list RN $cHALF $half] [list RN $cHALF $half] [list RP $cHALF $half]
for {set i 0} {$i < $NGRP/2} {incr i} { lappend row [list M1 $cGRP $NF_GRP] }
lappend row [list DUM $cDUM $NF_DUM]

set wrow [expr {-$GAP}]
foreach d $row { set wrow [expr {$wrow + [dw [lindex $d 2]] + $GAP}] }
set x [expr {-$wrow / 2.0}]
set devs {}
foreach d $row {
    lassign $d kind cell nf
    set w [dw $nf]
    set c [expr {$x + $w/2.0}]
    place $cell $c 0
    lappend devs [list $kind $c $nf]
    set x [expr {$x + $w + $GAP}]
}
set XL [expr {-$wrow / 2.0}]
set XR [expr {$wrow / 2.0}]

# finger straps; even stripes are sources, odd ones drains (fewer on D1)
set YT 2.66 ;# gate strap, top, 2.66 to 3.06
foreach d $devs {
    lassign $d kind c nf
    set hs [expr {$nf * $P / 2.0}]           ;# outer stripe offset
    set hg [expr {$hs - 0.24 + 0.145}]       ;# outer gate pad edge
    if {$kind eq "DUM"} {
        # dummy: stripes, gates and pads in one VSS plate
        wire m1 [expr {$c-$hs-0.115}] -2.9 [expr {$c+$hs+0.115}] 2.9
        continue
    }
    # gate straps over the alternating pads
    wire m1 [expr {$c-$hg}] $YT [expr {$c+$hg}] 3.06
    wire m1 [expr {$c-$hg}] -3.06 [expr {$c+$hg}] -$YT
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$c - $hs + $k*$P}]
        if {$kind eq "M1"} {
            if {$k % 2} { set y1 0.45; set y2 2.15 } else { set y1 -2.15; set y2 -0.45 }
        } else {
            if {$k % 2 == 0} { set y1 -2.15; set y2 -1.15 } elseif {$kind eq "RP"} {
                set y1 1.15; set y2 2.15 } else { set y1 -0.45; set y2 0.45 }
        }
        wire m1 [expr {$xs-0.16}] [expr {$y1-0.1}] [expr {$xs+0.16}] [expr {$y2+0.1}]
        wire via1 [expr {$xs-0.13}] $y1 [expr {$xs+0.13}] $y2
    }
}

# per kind: left and right x of the groups
proc span {devs kinds {side all}} {
    set lo 1e9; set hi -1e9
    foreach d $devs {
        lassign $d kind c nf
        if {[lsearch $kinds $kind] < 0} continue
        if {$side eq "left" && $c > 0} continue
        if {$side eq "right" && $c < 0} continue
        set h [expr {[dw $nf]/2.0}]
        if {$c-$h < $lo} { set lo [expr {$c-$h}] }
        if {$c+$h > $hi} { set hi [expr {$c+$h}] }
    }
    return [list $lo $hi]
}
lassign [span $devs M1 left] M1LL M1LR
lassign [span $devs M1 right] M1RL M1RR
lassign [span $devs {RP RN}] RPL RPR

# m2 straps over the fingers: D1 above, S1 below; replica VRN, VRP, ST
foreach {a b} [list $M1LL $M1LR $M1RL $M1RR] {
    wire m2 $a 0.3 $b 2.3
    wire m2 $a -2.3 $b -0.3
}
wire m2 $RPL 1.0 $RPR 2.3
wire m2 $RPL -0.6 $RPR 0.6
wire m2 $RPL -2.3 $RPR -1.0

# D1 and S1 across the row on m4, a via stack on each M1 group
foreach d $devs {
    lassign $d kind c nf
    if {$kind ne "M1"} continue
    set h [expr {[dw $nf]/2.0 - 0.4}]
    foreach {y1 y2} {0.5 2.1 -2.1 -0.5} {
        v23 [expr {$c-$h}] $y1 [expr {$c+$h}] $y2
        v34 [expr {$c-$h}] $y1 [expr {$c+$h}] $y2
    }
}
wire m4 $XL 0.3 $XR 2.3
wire m4 $XL -2.3 $XR -0.3

# guard ring, one for the row, VSS on m1 at its sides
set GX [expr {$XR + 0.45}]
set GY 3.45
bx -$GX -$GY $GX $GY
sky130::subconn_guard_draw
foreach s {-1 1} {
    set gx [expr {$s*$GX}]
    wire li [expr {$gx-0.2}] -3.0 [expr {$gx+0.2}] 3.0
    wire m1 [expr {$gx-0.2}] -3.2 [expr {$gx+0.2}] 3.2
    wire mcon [expr {$gx-0.1}] -2.8 [expr {$gx+0.1}] 2.8
}
# ring tap: li widened, mcon, m1 pad, at (x, y) on a ring side
proc rtap {x y} {
    wire li [expr {$x-0.2}] [expr {$y-0.15}] [expr {$x+0.2}] [expr {$y+0.15}]
    wire mcon [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    wire m1 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
}
# dummies to the ring
foreach d [list [lindex $devs 0] [lindex $devs end]] {
    lassign $d kind c nf
    set hs [expr {$nf * $P / 2.0 + 0.115}]
    if {$c < 0} { wire m1 -$GX -2.0 [expr {$c-$hs}] 2.0 } else { wire m1 [expr {$c+$hs}] -2.0 $GX 2.0 }
}

# G1: m2 over the M1 gate straps, looped at the row ends, joined below
set GV1 [expr {$GX + 0.6}]
set GV2 [expr {$GX + 1.6}]
foreach s {-1 1} {
    if {$s < 0} { set a [expr {-$GV2}]; set b $M1LR } else { set a $M1RL; set b $GV2 }
    wire m2 $a $YT $b 3.06
    wire m2 $a -3.06 $b -$YT
    if {$s < 0} { wire m2 -$GV2 -4.6 -$GV1 3.06 } else { wire m2 $GV1 -4.6 $GV2 3.06 }
}
wire m2 -$GV2 -4.6 $GV2 -3.8
foreach d $devs {
    lassign $d kind c nf
    if {$kind ne "M1"} continue
    set h [expr {[dw $nf]/2.0 - 0.5}]
    wire via1 [expr {$c-$h}] 2.72 [expr {$c+$h}] 3.0
    wire via1 [expr {$c-$h}] -3.0 [expr {$c+$h}] -2.72
}

# replica gates: VIP on m2 above, VIN on m2 below the inner halves;
# an m3 spine over each half joins its top and bottom gate straps
set devR {}
foreach d $devs { if {[lsearch {RP RN} [lindex $d 0]] >= 0} { lappend devR $d } }
lassign [span $devs RN] RNL RNR
wire m2 [expr {$RPL+0.24}] $YT [expr {$RPR-0.24}] 3.06
wire m2 [expr {$RNL+0.24}] -3.06 [expr {$RNR-0.24}] -$YT
foreach d $devR {
    lassign $d kind c nf
    set h [expr {[dw $nf]/2.0 - 0.5}]
    if {$kind eq "RP"} {
        wire via1 [expr {$c-$h}] 2.72 [expr {$c+$h}] 3.0
        v12 [expr {$c-0.2}] -3.0 [expr {$c+0.2}] -2.72 0.06
        v23 [expr {$c-0.2}] -3.0 [expr {$c+0.2}] -2.72 0.06
        v23 [expr {$c-0.2}] 2.72 [expr {$c+0.2}] 3.0 0.06
        wire m3 [expr {$c-0.2}] -3.06 [expr {$c+0.2}] 3.06
    } else {
        wire via1 [expr {$c-$h}] -3.0 [expr {$c+$h}] -2.72
        wire m1 [expr {$c-0.3}] 3.0 [expr {$c+0.3}] 4.2
        v12 [expr {$c-0.2}] 3.8 [expr {$c+0.2}] 4.1
        v23 [expr {$c-0.2}] 3.8 [expr {$c+0.2}] 4.1
        v23 [expr {$c-0.2}] -3.0 [expr {$c+0.2}] -2.72 0.06
        wire m3 [expr {$c-0.2}] -3.06 [expr {$c+0.2}] 4.2
    }
}

# ---- resistor array above: dummies, RL and RS interleaved --------------------
# RL RSP..  RL..  RSN..  RL: RS and RL share a centroid for any count
set rorder {}
for {set i 0} {$i < $NRD} {incr i} { lappend rorder D }
lappend rorder L
for {set i 0} {$i < $NRS} {incr i} { lappend rorder SP }
for {set i 0} {$i < $NRL-2} {incr i} { lappend rorder L }
for {set i 0} {$i < $NRS} {incr i} { lappend rorder SN }
lappend rorder L
for {set i 0} {$i < $NRD} {incr i} { lappend rorder D }
set hl [expr {$RLEN / 2.0}]                           ;# half a unit's body
set YR [expr {5.605 + $hl + 2.645}]                   ;# array centre, its ring's bottom at 5.605
place $cRES 0 $YR
set rx0 [expr {-($NRES-1) * $RPITCH / 2.0}]
set ybl [expr {$YR-$hl-1.85}];  set ybh [expr {$YR-$hl-0.15}]   ;# bottom pads
set ytl [expr {$YR+$hl+0.15}];  set yth [expr {$YR+$hl+1.85}]   ;# top pads
set yRB [expr {$YR-$hl-2.645}]                        ;# ring's bottom side, centre line
set yV1 [expr {$yth+1.2}];  set yV2 [expr {$yth+2.0}] ;# VDD strap above the ring
set RGX [expr {-$rx0 + 1.425 + 0.48 + 0.17}]          ;# ring's outer edge
set xLo 1e9; set xHi -1e9
for {set i 0} {$i < $NRES} {incr i} {
    set c [expr {$rx0 + $i*$RPITCH}]
    set u [lindex $rorder $i]
    switch $u {
        L {
            # bottom to D1, top to PK1, both on m4
            foreach {y1 y2} [list $ybl $ybh $ytl $yth] {
                v12 [expr {$c-1.1}] $y1 [expr {$c+1.1}] $y2
                v23 [expr {$c-1.1}] $y1 [expr {$c+1.1}] $y2
                v34 [expr {$c-1.1}] $y1 [expr {$c+1.1}] $y2
            }
            if {$c < $xLo} { set xLo $c }
            if {$c > $xHi} { set xHi $c }
        }
        SP - SN {
            # bottom to the replica drain on m3, top up to VDD on m2
            v12 [expr {$c-1.1}] $ybl [expr {$c+1.1}] $ybh
            v23 [expr {$c-1.1}] $ybl [expr {$c+1.1}] $ybh
            wire m1 [expr {$c-0.5}] $yth [expr {$c+0.5}] $yV2
            v12 [expr {$c-0.5}] [expr {$yV1+0.1}] [expr {$c+0.5}] [expr {$yV2-0.1}]
        }
        D {
            # both ends to the ring on li
            foreach {y1 y2} [list [expr {$YR-$hl-1.95}] [expr {$YR-$hl}] [expr {$YR+$hl}] [expr {$YR+$hl+1.95}]] {
                wire li [expr {$c < 0 ? -$RGX : $c+1.2}] $y1 [expr {$c < 0 ? $c-1.2 : $RGX}] $y2
            }
        }
    }
}
wire m4 [expr {$xLo-1.2}] [expr {$ybl-0.1}] [expr {$xHi+1.2}] [expr {$ybh+0.1}]
wire m4 [expr {$xLo-1.2}] [expr {$ytl-0.1}] [expr {$xHi+1.2}] [expr {$yth+0.1}]
# each side's RS units joined on m3 at their bottom pads; VDD on m2 over all
set xSP0 [expr {$rx0 + [lsearch $rorder SP]*$RPITCH}]
set xSN0 [expr {$rx0 + [lsearch $rorder SN]*$RPITCH}]
set xSP1 [expr {$xSP0 + ($NRS-1)*$RPITCH}]
set xSN1 [expr {$xSN0 + ($NRS-1)*$RPITCH}]
set xSP [expr {($xSP0 + $xSP1) / 2.0}]
set xSN [expr {($xSN0 + $xSN1) / 2.0}]
wire m3 [expr {$xSP0-1.2}] [expr {$ybl-0.1}] [expr {$xSP1+1.2}] [expr {$ybh+0.1}]
wire m3 [expr {$xSN0-1.2}] [expr {$ybl-0.1}] [expr {$xSN1+1.2}] [expr {$ybh+0.1}]
wire m2 [expr {$xSP0-0.6}] $yV1 [expr {$xSN1+0.6}] $yV2

# replica drains up to RSP/RSN on m3, D1 up to RL on m4
lassign [span $devs RN left] NaL NaR
lassign [span $devs RN right] NbL NbR
set xVRN [expr {$NaL + 0.5}]
set xVRP [expr {$NbR - 0.5}]
set yj 4.6   ;# m3 jog between the row and the array
v23 [expr {$xVRN-0.2}] 1.25 [expr {$xVRN+0.2}] 2.05
wire m3 [expr {$xVRN-0.2}] 1.15 [expr {$xVRN+0.2}] [expr {$yj+0.4}]
v23 [expr {$xVRP-0.2}] -0.35 [expr {$xVRP+0.2}] 0.35
wire m3 [expr {$xVRP-0.2}] -0.45 [expr {$xVRP+0.2}] [expr {$yj+0.4}]
foreach {xe xs} [list $xVRN $xSP $xVRP $xSN] {
    wire m3 [expr {min($xe,$xs)-0.2}] $yj [expr {max($xe,$xs)+0.2}] [expr {$yj+0.4}]
    wire m3 [expr {$xs-0.2}] $yj [expr {$xs+0.2}] $ybh
}
wire m4 -1.2 0.3 1.2 $ybh

# ---- tail MT below the replica, RB1 below the left half -----------------------
set YM -8.2
place $cMT 0 $YM
set hm [expr {$NF_MT * 0.79 / 2.0}]
set GMX [expr {$hm + 0.57}]                           ;# MT ring, centre line
for {set k 0} {$k <= $NF_MT} {incr k} {
    set xs [expr {-$hm + $k*0.79}]
    if {$k % 2} { set y1 [expr {$YM+0.2}]; set y2 [expr {$YM+1.6}] } else { set y1 [expr {$YM-1.6}]; set y2 [expr {$YM-0.2}] }
    wire m1 [expr {$xs-0.16}] [expr {$y1-0.1}] [expr {$xs+0.16}] [expr {$y2+0.1}]
    wire via1 [expr {$xs-0.13}] $y1 [expr {$xs+0.13}] $y2
}
wire m2 -$hm [expr {$YM+0.1}] $hm [expr {$YM+1.7}]
wire m2 [expr {-$GMX-0.3}] [expr {$YM-1.7}] [expr {$GMX+0.3}] [expr {$YM-0.1}]
# ST from the replica sources
v23 -0.2 -2.15 0.2 -1.15
wire m3 -0.2 [expr {$YM+0.2}] 0.2 -1.15
v23 -0.2 [expr {$YM+0.3}] 0.2 [expr {$YM+1.5}]
# MT gate: the bottom pads
wire m1 [expr {-$hm}] [expr {$YM-2.45}] $hm [expr {$YM-2.19}]
# MT sources to its ring at the sides
foreach s {-1 1} {
    set gx [expr {$s*$GMX}]
    wire li [expr {$gx-0.2}] [expr {$YM-1.9}] [expr {$gx+0.2}] [expr {$YM+1.9}]
    wire mcon [expr {$gx-0.1}] [expr {$YM-1.7}] [expr {$gx+0.1}] [expr {$YM+1.7}]
    v12 [expr {$gx-0.13}] [expr {$YM-1.6}] [expr {$gx+0.13}] [expr {$YM-0.2}]
    # VSS in metal up to the row's ring
    wire m1 [expr {$gx-0.2}] [expr {$YM-1.9}] [expr {$gx+0.2}] [expr {-$GY+0.15}]
    rtap $gx -$GY
}
# and from the row's ring to the resistor array's ring
foreach s {-1 1} {
    set x [expr {$s*($RGX-1.0)}]
    wire m1 [expr {$x-0.2}] $GY [expr {$x+0.2}] $yRB
    rtap $x $GY
    rtap $x $yRB
}

set XB [expr {-$GMX - 0.6 - 12.9}]
set YB -6.2
place $cRB $XB $YB 90
# G1 end near MT, VB1 end outside
set xg [expr {$XB + 11.0}]
v12 [expr {$xg-0.5}] [expr {$YB-0.45}] [expr {$xg+0.5}] [expr {$YB+0.45}]
wire m2 [expr {$xg-0.6}] [expr {$YB-0.55}] [expr {$xg+0.6}] -3.8
set xv [expr {$XB - 11.0}]
v12 [expr {$xv-0.5}] [expr {$YB-0.45}] [expr {$xv+0.5}] [expr {$YB+0.45}]

# ---- ports --------------------------------------------------------------------
pin G1    m2 -$GV2 -4.6 $GV2 -3.8
pin S1    m4 $XL -2.3 $XR -0.3
pin D1    m4 -1.2 2.3 1.2 $ybl
pin VB1   m2 [expr {$xv-0.6}] [expr {$YB-0.55}] [expr {$xv+0.6}] [expr {$YB+0.55}]
pin ITAIL m1 -$hm [expr {$YM-2.45}] $hm [expr {$YM-2.19}]
pin VIP   m2 [expr {$RPL+0.24}] $YT [expr {$RPR-0.24}] 3.06
pin VIN   m2 [expr {$RNL+0.24}] -3.06 [expr {$RNR-0.24}] -$YT
pin VRP   m3 [expr {$xVRP-0.2}] 0.6 [expr {$xVRP+0.2}] 1.0
pin VRN   m3 [expr {$xVRN-0.2}] 3.2 [expr {$xVRN+0.2}] 3.6
pin PK1   m4 [expr {$xLo-1.2}] [expr {$ytl-0.1}] [expr {$xHi+1.2}] [expr {$yth+0.1}]
pin VDD   m2 [expr {$xSP0-0.6}] $yV1 [expr {$xSN1+0.6}] $yV2
pin VSS   m1 [expr {-$GX-0.2}] -3.2 [expr {-$GX+0.2}] 3.2

# ---- write -----------------------------------------------------------------
select top cell
writeall force
gds write stage1.gds
quit -noprompt
