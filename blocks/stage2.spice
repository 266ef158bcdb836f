* ----------------------------------------------------------------------------
* stage2.spice  cascode gain stage with RD-LD-CD load
* ----------------------------------------------------------------------------
* Sized at tt, code 12: 7.1 mA at M1's density (12.3 uA/um), L = 0.15 um;
* M2 is 58 x MB2 in trim_dac, so its current follows its width.
* LD sits off-core in parallel with RD between D2 and VDD; with CD and D2's
* own capacitance it resonates near 4 GHz, and its low reactance at 2 GHz
* takes the excess gain off the bottom of the band. RD = 21 units of 942 ohm
* in parallel (44.9 ohm) sits below the 50-ohm port, so the port's fixed
* share of the trimmed gain is smaller; M2 and M3 are 1.8 x wider at the
* same density to keep the gain.

.subckt stage2 G2 D2 VB2 VC2 VDD VSS

* common-source and cascode devices
XM2   X2  G2  VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=580 nf=116 AD=84.1 AS=85.55 PD=613.64 PS=624.22 ; 116 x 5 um, gm ~100 mS; a 7 um finger falls into another model bin
XM3   D2  VC2 X2  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=580 nf=116 AD=84.1 AS=85.55 PD=613.64 PS=624.22 ; same size, so MB2/MB3 copy VDS(M2)

* gate feed
XRB2  G2  VB2 VSS sky130_fd_pr__res_high_po_1p41 l=20 ; ~4.9 kohm, body-dominated

* load: units of l = 7 um are body-dominated, so they swing as RL's and RS's
XRD1  VDD D2  VSS sky130_fd_pr__res_high_po_2p85 l=7 ; 21 units in parallel, 44.9 ohm
XRD2  VDD D2  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRD3  VDD D2  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRD4  VDD D2  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRD5  VDD D2  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRD6  VDD D2  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRD7  VDD D2  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRD8  VDD D2  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRD9  VDD D2  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRD10 VDD D2  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRD11 VDD D2  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRD12 VDD D2  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRD13 VDD D2  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRD14 VDD D2  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRD15 VDD D2  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRD16 VDD D2  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRD17 VDD D2  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRD18 VDD D2  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRD19 VDD D2  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRD20 VDD D2  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRD21 VDD D2  VSS sky130_fd_pr__res_high_po_2p85 l=7
XCD   D2  VSS sky130_fd_pr__cap_mim_m3_1 w=23 l=23 ; ~1.1 pF: with LD = 1 nH and the wider M3's drain, near 4 GHz

* cascode gate decoupling
XCC2  VC2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; ~1.8 pF, holds M3's gate at RF

.ends stage2
