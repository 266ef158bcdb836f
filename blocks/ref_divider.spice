* ----------------------------------------------------------------------------
* ref_divider.spice  calibration steps dV and k dV, with swap quad
* ----------------------------------------------------------------------------
* One res_high_po string on VREF (1.20 V, ~22 uA) around a 1.0 V common mode.
* The inner taps are whole units of res_high_po_5p73 l=5 (~356 ohm), 6 + 7 + 6,
* so dV ~54 mV and k = 19/7 exactly. RT and the bottom leg are 1 and 7 units of
* res_high_po_1p41 l=25.07, each worth 17 inner units: the common mode is then
* 1.2 V (7 x 17 + 9.5) / (8 x 17 + 19) = 0.995 V. SWAP = 1 exchanges VIP/VIN
* and VKP/VKN, which flips both steps for the second search pass.

.subckt ref_divider VREF SWAP VIP VIN VKP VKN VDD VSS

* top and bottom of the string, common mode ~1.0 V
XRT   VREF NKP  VSS sky130_fd_pr__res_high_po_1p41 l=25.07 ; ~6.05 kohm
XRB1  NKN  NB1  VSS sky130_fd_pr__res_high_po_1p41 l=25.07 ; seven of ~6.05 kohm
XRB2  NB1  NB2  VSS sky130_fd_pr__res_high_po_1p41 l=25.07
XRB3  NB2  NB3  VSS sky130_fd_pr__res_high_po_1p41 l=25.07
XRB4  NB3  NB4  VSS sky130_fd_pr__res_high_po_1p41 l=25.07
XRB5  NB4  NB5  VSS sky130_fd_pr__res_high_po_1p41 l=25.07
XRB6  NB5  NB6  VSS sky130_fd_pr__res_high_po_1p41 l=25.07
XRB7  NB6  VSS  VSS sky130_fd_pr__res_high_po_1p41 l=25.07

* k dV above: 6 units
XRA1  NKP  NA1  VSS sky130_fd_pr__res_high_po_5p73 l=5
XRA2  NA1  NA2  VSS sky130_fd_pr__res_high_po_5p73 l=5
XRA3  NA2  NA3  VSS sky130_fd_pr__res_high_po_5p73 l=5
XRA4  NA3  NA4  VSS sky130_fd_pr__res_high_po_5p73 l=5
XRA5  NA4  NA5  VSS sky130_fd_pr__res_high_po_5p73 l=5
XRA6  NA5  NIP  VSS sky130_fd_pr__res_high_po_5p73 l=5

* dV: 7 units
XRD1  NIP  ND1  VSS sky130_fd_pr__res_high_po_5p73 l=5
XRD2  ND1  ND2  VSS sky130_fd_pr__res_high_po_5p73 l=5
XRD3  ND2  ND3  VSS sky130_fd_pr__res_high_po_5p73 l=5
XRD4  ND3  ND4  VSS sky130_fd_pr__res_high_po_5p73 l=5
XRD5  ND4  ND5  VSS sky130_fd_pr__res_high_po_5p73 l=5
XRD6  ND5  ND6  VSS sky130_fd_pr__res_high_po_5p73 l=5
XRD7  ND6  NIN  VSS sky130_fd_pr__res_high_po_5p73 l=5

* k dV below: 6 units
XRC1  NIN  NC1  VSS sky130_fd_pr__res_high_po_5p73 l=5
XRC2  NC1  NC2  VSS sky130_fd_pr__res_high_po_5p73 l=5
XRC3  NC2  NC3  VSS sky130_fd_pr__res_high_po_5p73 l=5
XRC4  NC3  NC4  VSS sky130_fd_pr__res_high_po_5p73 l=5
XRC5  NC4  NC5  VSS sky130_fd_pr__res_high_po_5p73 l=5
XRC6  NC5  NKN  VSS sky130_fd_pr__res_high_po_5p73 l=5

* swap control
XIS   SWAP VSS VSS VDD VDD SWB sky130_fd_sc_hd__inv_1
XIT   SWB  VSS VSS VDD VDD SWT sky130_fd_sc_hd__inv_1

* swap quad: straight when SWAP = 0
XNIP  NIP  SWB  VIP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 AD=2.9 AS=4.35 PD=21.16 PS=31.74 ; lvt pair, wide: at ss, -40 C, 1.62 V both devices must stay on to charge the comparator gates (~3 pF) within a cycle; W = 20 holds VKN, the highest output, at 12.2 kohm at ss
XPIP  NIP  SWT  VIP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=4 AD=2.9 AS=4.35 PD=21.16 PS=31.74
XNIN  NIN  SWB  VIN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 AD=2.9 AS=4.35 PD=21.16 PS=31.74
XPIN  NIN  SWT  VIN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=4 AD=2.9 AS=4.35 PD=21.16 PS=31.74
XNKP  NKP  SWB  VKP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 AD=2.9 AS=4.35 PD=21.16 PS=31.74
XPKP  NKP  SWT  VKP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=4 AD=2.9 AS=4.35 PD=21.16 PS=31.74
XNKN  NKN  SWB  VKN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 AD=2.9 AS=4.35 PD=21.16 PS=31.74
XPKN  NKN  SWT  VKN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=4 AD=2.9 AS=4.35 PD=21.16 PS=31.74

* swap quad: crossed when SWAP = 1
XNXI1 NIP  SWT  VIN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 AD=2.9 AS=4.35 PD=21.16 PS=31.74
XPXI1 NIP  SWB  VIN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=4 AD=2.9 AS=4.35 PD=21.16 PS=31.74
XNXI2 NIN  SWT  VIP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 AD=2.9 AS=4.35 PD=21.16 PS=31.74
XPXI2 NIN  SWB  VIP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=4 AD=2.9 AS=4.35 PD=21.16 PS=31.74
XNXK1 NKP  SWT  VKN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 AD=2.9 AS=4.35 PD=21.16 PS=31.74
XPXK1 NKP  SWB  VKN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=4 AD=2.9 AS=4.35 PD=21.16 PS=31.74
XNXK2 NKN  SWT  VKP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 AD=2.9 AS=4.35 PD=21.16 PS=31.74
XPXK2 NKN  SWB  VKP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=4 AD=2.9 AS=4.35 PD=21.16 PS=31.74

.ends ref_divider
