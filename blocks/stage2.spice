* ----------------------------------------------------------------------------
* stage2.spice  cascode gain stage with RD-LD-CD load
* ----------------------------------------------------------------------------
* Sized at tt, code 12: 3.9 mA at M1's density (12.3 uA/um), L = 0.15 um.
* LD sits off-core in parallel with RD between D2 and VDD; with CD and D2's
* own capacitance it resonates near 4 GHz, and its low reactance at 2 GHz
* takes the excess gain off the bottom of the band. RD = 5 units of 314 ohm
* in parallel (~63 ohm): the extracted core needs the gain, at the price of a
* larger share of the fixed 50-ohm port in the trimmed gain.

.subckt stage2 G2 D2 VB2 VC2 VDD VSS

* common-source and cascode devices
XM2   X2  G2  VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=320 nf=64 AD=46.4 AS=47.85 PD=338.56 PS=349.14 ; 64 x 5 um, gm ~55 mS
XM3   D2  VC2 X2  VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=320 nf=64 AD=46.4 AS=47.85 PD=338.56 PS=349.14 ; same size, so MB2/MB3 copy VDS(M2)

* gate feed
XRB2  G2  VB2 VSS sky130_fd_pr__res_high_po w=1.41 l=20 ; ~4.9 kohm

* load
XRD1  VDD D2  VSS sky130_fd_pr__res_high_po w=2.85 l=1.5 ; five units in parallel, ~63 ohm
XRD2  VDD D2  VSS sky130_fd_pr__res_high_po w=2.85 l=1.5
XRD3  VDD D2  VSS sky130_fd_pr__res_high_po w=2.85 l=1.5
XRD4  VDD D2  VSS sky130_fd_pr__res_high_po w=2.85 l=1.5
XRD5  VDD D2  VSS sky130_fd_pr__res_high_po w=2.85 l=1.5
XCD   D2  VSS sky130_fd_pr__cap_mim_m3_1 w=24 l=24 ; ~1.2 pF with LD = 1 nH

* cascode gate decoupling
XCC2  VC2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; ~1.8 pF, holds M3's gate at RF

.ends stage2
