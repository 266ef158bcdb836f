* ----------------------------------------------------------------------------
* stage1.spice  input stage M1 with its 1/8-scale replica pair
* ----------------------------------------------------------------------------
* Sized at tt, code 12: I(M1) 6.2 mA, 12.3 uA/um, replica 0.77 mA a side.
* RL and RS are whole units of res_high_po_2p85 l=7 (942 ohm at tt): RL = 12
* in parallel (78.5 ohm), RS = 3 in parallel a side (314 ohm), so RS/RL = 4
* exactly. A unit of l >= 5 um is body-dominated: under libs.tech/ngspice's
* models a 1.5 um unit reads 16 % high and swings +-25 % at the res corners
* against +-14 %; under libs.tech/combined the two models are equal.
* VRP is MRN's drain, so VRP - VRN = +gm_r RS (VIP - VIN).
* LPK (1 nH, light shunt peaking) sits off-core between PK1 and VDD.

.subckt stage1 G1 S1 D1 VB1 ITAIL VIP VIN VRP VRN PK1 VDD VSS

* input device
XM1   D1  G1  S1  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=480 nf=96 AD=69.6 AS=71.05 PD=507.84 PS=518.42 ; 96 x 5 um, gm ~90 mS, Cgs sets the 2.2 GHz resonance with LG+LS

* gate feed from the bias reference
XRB1  G1  VB1 VSS sky130_fd_pr__res_high_po_1p41 l=20 ; ~4.9 kohm, body-dominated, isolates VB1's decoupling from the input

* load, shunt-peaked by LPK
XRL1  PK1 D1  VSS sky130_fd_pr__res_high_po_2p85 l=7 ; 12 units in parallel, 78.5 ohm, body-dominated; with LPK at 1 nH D1 stays mostly resistive in band, so the trimmed gain follows RL
XRL2  PK1 D1  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRL3  PK1 D1  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRL4  PK1 D1  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRL5  PK1 D1  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRL6  PK1 D1  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRL7  PK1 D1  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRL8  PK1 D1  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRL9  PK1 D1  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRL10 PK1 D1  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRL11 PK1 D1  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRL12 PK1 D1  VSS sky130_fd_pr__res_high_po_2p85 l=7

* replica pair, each M1/8 at M1's density
XMRP  VRN VIP ST  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=60 nf=12 AD=8.7 AS=10.15 PD=63.48 PS=74.06 ; 12 x 5 um, same finger as M1
XMRN  VRP VIN ST  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=60 nf=12 AD=8.7 AS=10.15 PD=63.48 PS=74.06

* replica loads
XRSP1 VDD VRN VSS sky130_fd_pr__res_high_po_2p85 l=7 ; RL's unit, 3 in parallel a side, 314 ohm = 4 RL; drop ~0.24 V at code 12
XRSP2 VDD VRN VSS sky130_fd_pr__res_high_po_2p85 l=7
XRSP3 VDD VRN VSS sky130_fd_pr__res_high_po_2p85 l=7
XRSN1 VDD VRP VSS sky130_fd_pr__res_high_po_2p85 l=7
XRSN2 VDD VRP VSS sky130_fd_pr__res_high_po_2p85 l=7
XRSN3 VDD VRP VSS sky130_fd_pr__res_high_po_2p85 l=7

* replica tail, 24 x the tail diode in trim_dac
XMT   ST  ITAIL VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=288 nf=72 AD=41.76 AS=42.92 PD=308.88 PS=317.46 ; 24 x MTD, 1.48 mA; wide, so it stays saturated at VDS ~0.35 V up to code 31 at ss, 105 C

.ends stage1
