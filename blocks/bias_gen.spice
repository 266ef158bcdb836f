* ----------------------------------------------------------------------------
* bias_gen.spice  constant-gm generator of the DAC reference I0
* ----------------------------------------------------------------------------
* Beta multiplier: MN2 = 8 x MN1 with RB under MN2's source, so gm(MN1) RB is
* fixed and I0 follows the temperature law that holds gm R of M1 and M2.
* RB is 9 units of RL's res_high_po_2p85 l=7 (942 ohm) in series, so the
* resistor corner of RL, RD and RS moves I0 the same way, and the body rather
* than the contacts sets its swing under either of the kit's model sets. I0
* sinks 10 uA at tt into trim_dac's reference diode.

.subckt bias_gen I0 VDD VSS

* core pair, weak to moderate inversion
XMN1  VN   VN   VSS  VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=4 AD=1.45 AS=2.175 PD=11.16 PS=16.74 ; 1 uA/um, 2.5 um fingers: I0(105 C)/I0(-40 C) = 1.38 at ss, as the loop asks
XMN2  NB   VN   NR   VSS sky130_fd_pr__nfet_01v8 L=1 W=80 nf=32 AD=11.6 AS=12.325 PD=89.28 PS=94.86 ; K = 8, dVGS = n VT ln 8 ~ 80 mV

* RB, 9 units of RL's unit in series
XRB1  NR   NR1  VSS sky130_fd_pr__res_high_po_2p85 l=7 ; 942 ohm a unit, 8.48 kohm in all, 86 mV at 10 uA
XRB2  NR1  NR2  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRB3  NR2  NR3  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRB4  NR3  NR4  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRB5  NR4  NR5  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRB6  NR5  NR6  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRB7  NR6  NR7  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRB8  NR7  NR8  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRB9  NR8  VSS  VSS sky130_fd_pr__res_high_po_2p85 l=7

* wide-swing PMOS cascode mirror; its gate is MN2's drain NB, a diode through the cascode
XMPA  AA   NB   VDD  VDD sky130_fd_pr__pfet_01v8 L=1 W=40 nf=10 AD=5.8 AS=6.96 PD=45.8 PS=54.96 ; VSG ~1.15 V, 0.17 V of VSD left at ss, -40 C, 1.62 V
XMPAC VN   VPC  AA   VDD sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=10 AD=5.8 AS=6.96 PD=45.8 PS=54.96
XMPB  AB   NB   VDD  VDD sky130_fd_pr__pfet_01v8 L=1 W=40 nf=10 AD=5.8 AS=6.96 PD=45.8 PS=54.96
XMPBC NB   VPC  AB   VDD sky130_fd_pr__pfet_01v8 L=0.5 W=40 nf=10 AD=5.8 AS=6.96 PD=45.8 PS=54.96

* cascode gate: a narrow diode on a copy of MN1, one VDS(sat) below the mirror's gate
XMPD  VPC  VPC  VDD  VDD sky130_fd_pr__pfet_01v8 L=2 W=10 nf=1 AD=2.9 AS=2.9 PD=20.58 PS=20.58 ; W/L 1/8 of XMPA's
XMND  VPC  VN   VSS  VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=4 AD=1.45 AS=2.175 PD=11.16 PS=16.74 ; copy of MN1

* output, a copy of MN1 sinking I0
XMNO  I0   VN   VSS  VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=4 AD=1.45 AS=2.175 PD=11.16 PS=16.74

* start-up: CS lifts ST with the supply ramp, and MS3 and MS4 pull the mirror's
* and the cascode's gates low (the cascode gate has no bias of its own until
* VN rises); then MS2 empties CS and the start-up draws no current
XCS   ST   VDD  sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; ~0.8 pF, 13 nA on a 100 us ramp, far above MS2's leakage
XMS2  ST   VN   VSS  VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58
XMS3  NB   ST   VSS  VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMS4  VPC  ST   VSS  VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58

.ends bias_gen
