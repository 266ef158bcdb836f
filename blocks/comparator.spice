* ----------------------------------------------------------------------------
* comparator.spice  calibration differential-difference comparator
* ----------------------------------------------------------------------------
* CMP = 1 when (VRP - VRN) > (VKP - VKN). VRP/VRN are the replica drains
* (0.80 V to VDD - 0.10 V, 0.5 kohm), VKP/VKN the divider taps (1.00 V,
* +-0.16 V, 5 kohm). Sized at tt, 1.8 V, 27 C for 30 uA in each input device
* and 0.22 mA in all (0.16 mA at ss and 1.62 V, 0.30 mA at ff, -40 C, 1.98 V).
*
* The two input pairs carry k dV (~0.16 V) each at the trip point, so both are
* degenerated to stay linear to about +-0.35 V. Their drains go to matched
* res_high_po loads rather than a PMOS mirror: a mirror on a degenerated pair
* counts its own mismatch times gm(load) (Rs + 1/gm), several times the pair's,
* and it cannot sit above R-pair drains that must reach VDD - 0.4 V. The first
* stage gain is therefore ~1, and the second stage is sized for offset too.
* Three further stages give gain and the single-ended swing for the kit buffer.
*
* Every resistor is the kit's width model at a generator width. Where one sets
* offset or a node's speed (RS, RL1, RL2) it is split into parallel units
* whose widths add up to about the width it was sized at, so its area, mismatch
* and capacitance stay; the sinks' resistors and the stage 3 and 4 loads are
* one unit each.
*
* The input devices sit in isolated p-wells (deep n-well to VDD), one well for
* each pair tied to its own tail. Without this the R pair's body effect follows
* VRP/VRN and moves the gain of the comparison by up to 5 % across the range.

.subckt comparator VRP VRN VKP VKN CMP VDD VSS

* bias: about 10 uA into a degenerated diode
XRB   VDD  nb   VSS sky130_fd_pr__res_high_po_0p69 l=227.98 ; 108 kohm, (VDD - 0.76 V) / RB
XMB0  nb   nb   smb0 VSS sky130_fd_pr__nfet_01v8 w=40 l=8 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; unit of every sink, W/L 5 at 10 uA
XRB0  smb0 VSS  VSS sky130_fd_pr__res_high_po_5p73 l=86.88 ; 5 kohm, 50 mV under each sink

* stage 1 tails, 60 uA each
* L = 8 and 50 mV of degeneration hold the R tail within ~1 % of the K tail
* while its drain follows the VR common mode (0.5-1.2 V in the working range).
* At VR = 0.80 V, ss, -40 C, 1.62 V only ~80 mV is left and the R tail starves:
* the trip moves by ~12 mV there, which still decides 20 mV correctly.
XMTR  tr   nb   smtr VSS sky130_fd_pr__nfet_01v8 w=240 l=8 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 ; 6 units
XRMTR smtr VSS  VSS sky130_fd_pr__res_high_po_5p73 l=13.41 ; 833 ohm, 5 kohm / 6
XMTK  tk   nb   smtk VSS sky130_fd_pr__nfet_01v8 w=240 l=8 nf=24 ad=34.8 as=37.7 pd=247 ps=267.5 ; copy of MTR
XRMTK smtk VSS  VSS sky130_fd_pr__res_high_po_5p73 l=13.41

* stage 1 input pairs, 30 uA a device
* 320 um2 a device: 0.19 mV of VT sigma each, four in the offset
* W = 160 rather than 320 halves the drain junctions on d1 (stage 1 speed);
* W/L 80 keeps them in weak inversion, Vgs ~0.63 V at tt
XMRP  d1p  VRP  srp  tr  sky130_fd_pr__nfet_01v8 w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
XMRN  d1n  VRN  srn  tr  sky130_fd_pr__nfet_01v8 w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
XMKP  d1n  VKP  skp  tk  sky130_fd_pr__nfet_01v8 w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2
XMKN  d1p  VKN  skn  tk  sky130_fd_pr__nfet_01v8 w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2

* stage 1 degeneration, 4.2 kohm a leg, three units of 12.6 kohm in parallel
* 2 I Rs = 0.25 V plus the weak-inversion steering puts full switching near
* 0.37 V; 3800 um2 a leg keeps the Gm ratio of the pairs within 0.05 %
XRSRP1 srp  tr   VSS sky130_fd_pr__res_high_po_5p73 l=220.87
XRSRP2 srp  tr   VSS sky130_fd_pr__res_high_po_5p73 l=220.87
XRSRP3 srp  tr   VSS sky130_fd_pr__res_high_po_5p73 l=220.87
XRSRN1 srn  tr   VSS sky130_fd_pr__res_high_po_5p73 l=220.87
XRSRN2 srn  tr   VSS sky130_fd_pr__res_high_po_5p73 l=220.87
XRSRN3 srn  tr   VSS sky130_fd_pr__res_high_po_5p73 l=220.87
XRSKP1 skp  tk   VSS sky130_fd_pr__res_high_po_5p73 l=220.87
XRSKP2 skp  tk   VSS sky130_fd_pr__res_high_po_5p73 l=220.87
XRSKP3 skp  tk   VSS sky130_fd_pr__res_high_po_5p73 l=220.87
XRSKN1 skn  tk   VSS sky130_fd_pr__res_high_po_5p73 l=220.87
XRSKN2 skn  tk   VSS sky130_fd_pr__res_high_po_5p73 l=220.87
XRSKN3 skn  tk   VSS sky130_fd_pr__res_high_po_5p73 l=220.87

* stage 1 loads, 6.8 kohm, seven units of 47.5 kohm in parallel
* 0.41 V drop: at ff, 105 C, 1.98 V and VRP = VDD - 0.17 V the R device keeps
* 0.27 V of VDS; 2030 um2 a load, 0.19 mV of offset each; 1.41 um units keep
* that area, and with it the capacitance on d1
XRL1P1 VDD  d1p  VSS sky130_fd_pr__res_high_po_1p41 l=205.24
XRL1P2 VDD  d1p  VSS sky130_fd_pr__res_high_po_1p41 l=205.24
XRL1P3 VDD  d1p  VSS sky130_fd_pr__res_high_po_1p41 l=205.24
XRL1P4 VDD  d1p  VSS sky130_fd_pr__res_high_po_1p41 l=205.24
XRL1P5 VDD  d1p  VSS sky130_fd_pr__res_high_po_1p41 l=205.24
XRL1P6 VDD  d1p  VSS sky130_fd_pr__res_high_po_1p41 l=205.24
XRL1P7 VDD  d1p  VSS sky130_fd_pr__res_high_po_1p41 l=205.24
XRL1N1 VDD  d1n  VSS sky130_fd_pr__res_high_po_1p41 l=205.24
XRL1N2 VDD  d1n  VSS sky130_fd_pr__res_high_po_1p41 l=205.24
XRL1N3 VDD  d1n  VSS sky130_fd_pr__res_high_po_1p41 l=205.24
XRL1N4 VDD  d1n  VSS sky130_fd_pr__res_high_po_1p41 l=205.24
XRL1N5 VDD  d1n  VSS sky130_fd_pr__res_high_po_1p41 l=205.24
XRL1N6 VDD  d1n  VSS sky130_fd_pr__res_high_po_1p41 l=205.24
XRL1N7 VDD  d1n  VSS sky130_fd_pr__res_high_po_1p41 l=205.24

* stage 2: offset-sized pair on resistor loads, gain ~7
XMT2  t2   nb   smt2 VSS sky130_fd_pr__nfet_01v8 w=160 l=8 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 ; 4 units, 40 uA
XRMT2 smt2 VSS  VSS sky130_fd_pr__res_high_po_5p73 l=20.76 ; 1.25 kohm
XM2A  e2p  d1n  t2   VSS sky130_fd_pr__nfet_01v8 w=24 l=2.5 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; 60 um2, 0.43 mV each behind a gain of ~1
XM2B  e2n  d1p  t2   VSS sky130_fd_pr__nfet_01v8 w=24 l=2.5 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; larger loads d1 (~6 fF/um2) and slows stage 1
XRL2P1 VDD  e2p  VSS sky130_fd_pr__res_high_po_0p69 l=177.08 ; three of 84 kohm in parallel, 28 kohm, 0.56 V at 20 uA
XRL2P2 VDD  e2p  VSS sky130_fd_pr__res_high_po_0p69 l=177.08
XRL2P3 VDD  e2p  VSS sky130_fd_pr__res_high_po_0p69 l=177.08
XRL2N1 VDD  e2n  VSS sky130_fd_pr__res_high_po_0p69 l=177.08
XRL2N2 VDD  e2n  VSS sky130_fd_pr__res_high_po_0p69 l=177.08
XRL2N3 VDD  e2n  VSS sky130_fd_pr__res_high_po_0p69 l=177.08

* stage 3: small fast pair, drops the common mode to ~1.05 V for the mirror
XMT3  t3   nb   smt3 VSS sky130_fd_pr__nfet_01v8 w=120 l=8 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1 ; 3 units, 30 uA
XRMT3 smt3 VSS  VSS sky130_fd_pr__res_high_po_5p73 l=28.1  ; 1.67 kohm
XM3A  e3p  e2n  t3   VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; small Cgd: its Miller load slows stage 2
XM3B  e3n  e2p  t3   VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRL3P VDD  e3p  VSS sky130_fd_pr__res_high_po_0p69 l=105.01 ; 50 kohm, 0.75 V at 15 uA
XRL3N VDD  e3n  VSS sky130_fd_pr__res_high_po_0p69 l=105.01
XRX3  e3p  e3n  VSS sky130_fd_pr__res_high_po_0p69 l=105.01 ; 50 kohm across: limits the swing, recovers ~8 ns sooner at ss, 105 C

* stage 4: mirror-loaded pair to single-ended
* L = 0.15 PMOS for the lowest Vsg (0.93 V at ss, -40 C), which sets the room
* under n4d at 1.62 V; their mismatch is divided by the ~90 of stages 1-3
XMT4  t4   nb   smt4 VSS sky130_fd_pr__nfet_01v8 w=80 l=8 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; 2 units, 20 uA
XRMT4 smt4 VSS  VSS sky130_fd_pr__res_high_po_5p73 l=42.79 ; 2.5 kohm
XM4A  n4   e3n  t4   VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM4B  n4d  e3p  t4   VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XML4A n4   n4d  s4a  VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XML4B n4d  n4d  s4b  VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRP4A VDD  s4a  VSS sky130_fd_pr__res_high_po_0p69 l=10.98 ; 5.7 kohm, 57 mV at 10 uA
XRP4B VDD  s4b  VSS sky130_fd_pr__res_high_po_0p69 l=10.98

* stage 5: common source, a copy of the mirror diode against one sink unit
XRP5  VDD  s5   VSS sky130_fd_pr__res_high_po_0p69 l=10.98 ; as RP4A
XM5   o5   n4   s5   VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; as ML4A at 10 uA
XM6   o5   nb   sm6  VSS sky130_fd_pr__nfet_01v8 w=40 l=8 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 ; 1 unit
XRM6  sm6  VSS  VSS sky130_fd_pr__res_high_po_5p73 l=86.88

* output buffer
XBUF  o5   VSS  VSS  VDD  VDD  CMP  sky130_fd_sc_hd__buf_2

.ends comparator
