# ----------------------------------------------------------------------------
# stage2.tcl  Magic layout of the cascode gain stage
# ----------------------------------------------------------------------------
# Run in build/layout by `make build/layout/stage2.gds`; writes stage2.mag
# and stage2.gds. Devices come from the kit's generators; the rest is
# straight wires. Floor plan, left to right: RB2, the cascode array (M2 row
# under the M3 row, one guard ring) under the RD array, CD, CC2.
# Units are um; every coordinate is a multiple of 5 nm.

# ---- sizes that may still change ------------------------------------------
set nf     116     ;# fingers of M2 and of M3, even
set wf     5.0     ;# finger width
set lg     0.15    ;# gate length
set nrd    21      ;# RD units in parallel
set rdl    7       ;# RD unit length, body-dominated
set cdw    23      ;# CD w
set cdl    23      ;# CD l
set ccw    30      ;# CC2 w and l
set rbl    20      ;# RB2 length

# ---- pitches the kit's generators draw -------------------------------------
set fp     0.48                         ;# finger pitch at L 0.15 (min_effl stretch)
set wd     [expr {$fp * $nf + 0.29}]    ;# M2/M3 diffusion length
set up     3.33                         ;# res_high_po 2p85 unit pitch
set nrx    [expr {$nrd + 2}]            ;# RD units plus one dummy at each end
set wrd    [expr {$up * $nrx + 0.65}]   ;# RD array width, ring centre to ring centre
set hrd    [expr {$rdl + 5.29}]         ;# RD array height, ring centre to ring centre

# ---- helpers ---------------------------------------------------------------
proc um {v} { return [format "%.3fum" $v] }
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc place {name x y gen args} {
    load stage2
    box 0 0 0 0
    set c [magic::gencell_makecell $gen {*}$args]
    load stage2
    box [um $x] [um $y] [um $x] [um $y]
    getcell $c
    identify $name
}
proc pin {name idx layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $idx
}

if {[file exists stage2.mag]} { file delete stage2.mag }
load stage2
units internal
snap internal

# ---- floor plan ------------------------------------------------------------
set xm  6.5                             ;# M2/M3 origin
set y2  2.0                             ;# M2 row
set y3  [expr {$y2 + $wf + 2.0}]        ;# M3 row, straps 0.4 apart between rows
set xdl [expr {$xm - 1.03}]             ;# left dummies
set xdr [expr {$xm + $wd + 0.30}]       ;# right dummies
set rw  [expr {max($wd + 2.93, $wrd)}]  ;# guard ring width, shared with RD
set xl  [expr {$xm + $wd / 2.0 - $rw / 2.0}]
set xr  [expr {$xl + $rw}]
set yb  [expr {$y2 - 0.915}]            ;# ring bottom (centre)
set yt  [expr {$y3 + $wf + 1.585}]      ;# ring top = RD ring bottom
set xrd $xl
set yrd $yt
set xrb [expr {$xl - 4.735}]             ;# RB2, left of the ring
set yrb [expr {$y2 - 1.2}]
set xcd [expr {$xr + 4.8}]              ;# CD, beside D2
set ycd [expr {$y3 + 1.0}]
set xcc [expr {$xcd + $cdw + 1.86 + 4.5}] ;# CC2
set ycc 0.0

# ---- devices ---------------------------------------------------------------
# m1 on each column only where its m2 plate lies ("-50" top half, "+50" bottom
# half), so D2 and X2 columns face each other in li only
place XM2 $xm $y2 sky130::sky130_fd_pr__nfet_01v8_lvt w $wf l $lg nf $nf guard 0 \
    viadrn -50
place XM3 $xm $y3 sky130::sky130_fd_pr__nfet_01v8_lvt w $wf l $lg nf $nf guard 0 \
    viadrn -50 viasrc +50
foreach {n x y} [list XD1 $xdl $y2 XD2 $xdr $y2 XD3 $xdl $y3 XD4 $xdr $y3] {
    place $n $x $y sky130::sky130_fd_pr__nfet_01v8_lvt w $wf l $lg nf 1 guard 0 \
        viagate 0 viasrc 0 viadrn 0
}
place XRD  $xrd $yrd sky130::sky130_fd_pr__res_high_po_2p85 l $rdl nx $nrx
place XRB2 $xrb $yrb sky130::sky130_fd_pr__res_high_po_1p41 l $rbl
place XCD  $xcd $ycd sky130::sky130_fd_pr__cap_mim_m3_1 w $cdw l $cdl
place XCC2 $xcc $ycc sky130::sky130_fd_pr__cap_mim_m3_1 w $ccw l $ccw
load stage2

# ---- cascode guard ring: tap and li all round, m1 on the bottom side --------
rect psubdiff  [expr {$xl-0.085}] [expr {$yb-0.085}] [expr {$xr+0.085}] [expr {$yb+0.085}]
rect psubdiff  [expr {$xl-0.085}] [expr {$yt-0.085}] [expr {$xr+0.085}] [expr {$yt+0.085}]
rect psubdiff  [expr {$xl-0.085}] [expr {$yb-0.085}] [expr {$xl+0.085}] [expr {$yt+0.085}]
rect psubdiff  [expr {$xr-0.085}] [expr {$yb-0.085}] [expr {$xr+0.085}] [expr {$yt+0.085}]
rect psubdiffcont [expr {$xl+0.3}] [expr {$yb-0.085}] [expr {$xr-0.3}] [expr {$yb+0.085}]
# top side: the RD array's own ring carries the contacts over its width
if {$xr - $xrd - $wrd > 0.9} {
    rect psubdiffcont [expr {$xrd+$wrd+0.3}] [expr {$yt-0.085}] [expr {$xr-0.3}] [expr {$yt+0.085}]
}
rect psubdiffcont [expr {$xl-0.085}] [expr {$yb+0.3}] [expr {$xl+0.085}] [expr {$yt-0.3}]
rect psubdiffcont [expr {$xr-0.085}] [expr {$yb+0.3}] [expr {$xr+0.085}] [expr {$yt-0.3}]
rect locali [expr {$xl-0.085}] [expr {$yb-0.55}] [expr {$xr+0.085}] [expr {$yb+0.085}]
rect locali [expr {$xl-0.085}] [expr {$yt-0.085}] [expr {$xr+0.085}] [expr {$yt+0.085}]
rect locali [expr {$xl-0.085}] [expr {$yb-0.085}] [expr {$xl+0.085}] [expr {$yt+0.085}]
rect locali [expr {$xr-0.085}] [expr {$yb-0.085}] [expr {$xr+0.085}] [expr {$yt+0.085}]
rect mcon   [expr {$xl+0.5}] [expr {$yb-0.50}] [expr {$xr-0.5}] [expr {$yb-0.33}]
rect metal1 [expr {$xl+0.3}] [expr {$yb-0.80}] [expr {$xr-0.3}] [expr {$yb-0.27}]
set ge [expr {$xm + 0.385 + $fp * ($nf - 1) + 0.145}]  ;# end of the gate straps
rect via1   [expr {$ge+0.5}] [expr {$yb-0.70}] [expr {$xr-0.4}] [expr {$yb-0.44}]

# dummies: every terminal on the ring through li
rect locali [expr {$xl-0.085}] [expr {$y2+0.08}] [expr {$xdl+0.67}] [expr {$y3+$wf+0.80}]
rect locali [expr {$xdr+0.06}] [expr {$y2+0.08}] [expr {$xr+0.085}] [expr {$y3+$wf+0.80}]

# ---- gate straps: L 0.15 puts the poly contacts alternately top and bottom --
set gl  [expr {$xm - 3.0}]              ;# G2 riser, left
set vr  [expr {$xm + $wd + 3.0}]        ;# VC2 riser, right
rect metal1 $gl [expr {$y2-0.40}] $ge [expr {$y2+0.28}]
rect metal1 $gl [expr {$y2+$wf+0.60}] $ge [expr {$y2+$wf+1.20}]
rect metal1 $gl [expr {$y2-0.40}] [expr {$gl+1.0}] [expr {$y2+$wf+1.20}]
rect metal1 [expr {$xm+0.24}] [expr {$y3-0.40}] $vr [expr {$y3+0.28}]
rect metal1 [expr {$xm+0.24}] [expr {$y3+$wf+0.60}] $vr [expr {$y3+$wf+1.20}]
rect metal1 [expr {$vr-1.0}] [expr {$y3-0.40}] $vr [expr {$y3+$wf+1.20}]

# ---- source and drain columns to m2 plates ---------------------------------
# column k: even = drain, odd = source
set hm2 [expr {$y2 + 0.44 + $wf / 2.0}]  ;# M2 row middle
set hm3 [expr {$y3 + 0.44 + $wf / 2.0}]  ;# M3 row middle
for {set k 0} {$k <= $nf} {incr k} {
    set cx [expr {$xm + 0.145 + $fp * $k}]
    if {$k % 2} {
        rect via1 [expr {$cx-0.13}] [expr {$y2+0.55}] [expr {$cx+0.13}] [expr {$hm2-0.35}]
        rect via2 [expr {$cx+0.33}] [expr {$y2+0.55}] [expr {$cx+0.63}] [expr {$hm2-0.35}]
        rect via1 [expr {$cx-0.13}] [expr {$y3+0.55}] [expr {$cx+0.13}] [expr {$hm3-0.35}]
    } else {
        rect via1 [expr {$cx-0.13}] [expr {$hm2+0.45}] [expr {$cx+0.13}] [expr {$y2+$wf+0.33}]
        rect via1 [expr {$cx-0.13}] [expr {$hm3+0.35}] [expr {$cx+0.13}] [expr {$y3+$wf+0.33}]
    }
}
# VSS: M2 sources, down to the ring beyond the gate straps; nothing over G2
rect metal2 $xm [expr {$y2+0.45}] [expr {$xr-0.3}] [expr {$hm2-0.10}]
rect metal2 [expr {$ge+0.4}] [expr {$yb-0.80}] [expr {$xr-0.3}] [expr {$hm2-0.10}]
# X2: M2 drains straight up to M3 sources, crossing the straps in strips
rect metal2 $xm [expr {$hm2+0.30}] [expr {$xm+$wd}] [expr {$y2+$wf+0.44}]
rect metal2 $xm [expr {$y3+0.44}] [expr {$xm+$wd}] [expr {$hm3-0.20}]
for {set k 0} {$k <= $nf} {incr k 4} {
    set cx [expr {$xm + 0.145 + $fp * $k}]
    rect metal2 [expr {$cx-0.3}] [expr {$y2+$wf+0.44}] [expr {$cx+0.3}] [expr {$y3+0.44}]
}
# D2: M3 drains up to the RD units, which reach past M3, and across to CD
set d2t [expr {$yrd + 2.67}]
set d2l [expr {min($xm, $xrd + $up + 0.585)}]
rect metal2 $d2l [expr {$hm3+0.20}] [expr {$xr+4.0}] $d2t

# ---- RD array: active units 1..nrd, dummies 0 and nrx-1 on the ring ---------
for {set i 1} {$i <= $nrd} {incr i} {
    set ux [expr {$xrd + $up * $i}]
    rect via1 [expr {$ux+0.685}] [expr {$yrd+0.725}] [expr {$ux+3.295}] [expr {$yrd+2.57}]
    rect via1 [expr {$ux+0.685}] [expr {$yrd+$rdl+2.72}] [expr {$ux+3.295}] [expr {$yrd+$rdl+4.565}]
}
foreach y0 [list 0.565 [expr {$rdl + 2.565}]] {
    rect locali [expr {$xrd-0.085}] [expr {$yrd+$y0}] [expr {$xrd+0.60}] [expr {$yrd+$y0+2.16}]
    rect locali [expr {$xrd+$up*($nrx-1)+3.38}] [expr {$yrd+$y0}] [expr {$xrd+$wrd+0.085}] [expr {$yrd+$y0+2.16}]
}
# VDD on the top heads
set vdl [expr {$xrd + $up + 0.585}]
set vdh [expr {$xrd + $up * $nrd + 3.395}]
rect metal2 $vdl [expr {$yrd+$rdl+2.62}] $vdh [expr {$yrd+$hrd+0.8}]

# ---- RB2: G2 on its lower head, VB2 on its upper head ----------------------
rect metal1 [expr {$xrb+0.615}] [expr {$y2-0.40}] [expr {$gl+1.0}] [expr {$y2+1.30}]
rect locali [expr {$xrb+2.54}] [expr {$y2+3.0}] $xl [expr {$y2+3.6}]

# ---- CD: D2 m2 -> m3 -> m4 onto the top plate, bottom plate down to VSS -----
set sx [expr {$xr + 1.2}]          ;# 1.6 clear of CD's bottom plate
set sy [expr {$hm3 + 0.20}]
rect metal3 $sx $sy [expr {$sx+2.0}] $d2t
rect via2   [expr {$sx+0.1}] [expr {$sy+0.1}] [expr {$sx+1.9}] [expr {($sy+$d2t)/2.0-0.2}]
rect via3   [expr {$sx+0.1}] [expr {($sy+$d2t)/2.0+0.2}] [expr {$sx+1.9}] [expr {$d2t-0.1}]
rect metal4 $sx [expr {($sy+$d2t)/2.0}] [expr {$xcd+1.0}] $d2t
# VSS bar in m3 over the M2 sources, out to both bottom plates
rect metal3 $xm [expr {$y2+0.45}] [expr {$xcc+1.0}] [expr {$hm2-0.10}]
rect metal3 [expr {$xcd+4.0}] [expr {$y2+0.45}] [expr {$xcd+8.0}] [expr {$ycd+1.0}]

# ---- CC2: VC2 m1 -> m2 -> m3 -> m4 onto the top plate ----------------------
set ra [expr {$y3 + 1.0}]
set rb [expr {$y3 + 2.6}]
rect metal1 [expr {$vr-1.0}] $ra [expr {$xcc-2.2}] $rb
rect via1   [expr {$xcc-2.9}] [expr {$ra+0.2}] [expr {$xcc-2.3}] [expr {$rb-0.2}]
rect metal2 [expr {$xcc-3.0}] $ra [expr {$xcc-1.5}] $rb
rect via2   [expr {$xcc-2.0}] [expr {$ra+0.2}] [expr {$xcc-1.6}] [expr {$rb-0.2}]
rect metal3 [expr {$xcc-3.0}] $ra [expr {$xcc-1.5}] $rb
rect via3   [expr {$xcc-2.9}] [expr {$ra+0.2}] [expr {$xcc-2.3}] [expr {$rb-0.2}]
rect metal4 [expr {$xcc-3.0}] $ra [expr {$xcc+1.0}] $rb

# ---- ports -----------------------------------------------------------------
pin G2  1 metal1 $gl [expr {$y2-0.40}] [expr {$gl+1.0}] [expr {$y2+1.30}]
pin D2  2 metal2 [expr {$xr+0.5}] $sy [expr {$xr+1.5}] $d2t
pin VB2 3 metal1 [expr {$xrb+0.615}] [expr {$yrb+$rbl+2.59}] [expr {$xrb+1.925}] [expr {$yrb+$rbl+4.695}]
pin VC2 4 metal1 [expr {$vr-1.0}] [expr {$y3+3.0}] $vr [expr {$y3+$wf+1.20}]
pin VDD 5 metal2 $vdl [expr {$yrd+$hrd+0.1}] $vdh [expr {$yrd+$hrd+0.8}]
pin VSS 6 metal3 [expr {$xr+0.3}] [expr {$y2+0.45}] [expr {$xr+3.8}] [expr {$hm2-0.10}]

# ---- substrate marker over the whole cell ------------------------------------
# Stage 2's ground is a pin group of its own in the top (VSS2), and a shared
# substrate would join it to the others at LVS.
select top cell
box grow c 1um
paint isosub

select top cell
writeall force
gds write stage2.gds
quit -noprompt
