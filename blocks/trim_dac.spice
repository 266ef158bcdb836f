* ----------------------------------------------------------------------------
* trim_dac.spice  5-bit bias DAC and the stage reference loops
* ----------------------------------------------------------------------------
* I_dac = I0 (0.40 + 0.04 code) from 10 fixed and 1/2/4/8/16 switched PMOS
* units of I0/25; at code 12 one bank unit carries I_dac = 8.8 uA.
* Bank outputs in units: MB1 14, tail diode 7, MB2 stack 14, VC2 diode 2,
* and 4 to each fold of the servo. MB1 sits at M1's VDS: a folded-cascode
* servo drives VB1 until MB1's drain X equals Y, which hangs under 4 units
* of RL's resistor and carries MB1's 14 units, so Y copies D1 with VDD,
* code and corner. MB2/MB3 copy the M2/M3 cascode, so M2 sits at its own VDS.
* Every resistor is a width-model res_high_po unit of l >= 5 um, so the
* body, not the contacts, sets its corner swing.
* I(M1)/(4 I_tail) at the calibrated code is 0.96 to 1.03 over the corners:
* M1 runs 3 to 8 % below 48 MB1 (its source sits on LS's loss), MT 7 %
* below 24 MTD (MT at VDS 0.3 V) and MB1's bank output 2 to 3 % below the
* tail diode's (notes/mb1-cascode-headroom.md).

.subckt trim_dac IREF CODE4 CODE3 CODE2 CODE1 CODE0 VB1 VB2 VC2 ITAIL VDD VSS

* code inverters: a low gate turns a PMOS switch on, so code up = current up
XI4 CODE4 VSS VSS VDD VDD CB4 sky130_fd_sc_hd__inv_1
XI3 CODE3 VSS VSS VDD VDD CB3 sky130_fd_sc_hd__inv_1
XI2 CODE2 VSS VSS VDD VDD CB2 sky130_fd_sc_hd__inv_1
XI1 CODE1 VSS VSS VDD VDD CB1 sky130_fd_sc_hd__inv_1
XI0 CODE0 VSS VSS VDD VDD CB0 sky130_fd_sc_hd__inv_1

* reference diode, I0 from the host sink
XMP0  IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=50 nf=25 AD=7.54 AS=7.54 PD=59.54 PS=59.54 ; 25 units of 2/4 um, long for matching

* fixed part, 10 units
XMU   NS   IREF VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=20 nf=10 AD=2.9 AS=3.48 PD=22.9 PS=27.48 ; 0.40 I0

* binary part with series switches
XMU0  D0   IREF VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58 ; 0.04 I0
XMU1A D1   IREF VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58 ; two single fingers: the kit's W=4 nf=2 bin has no valid model
XMU1B D1   IREF VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58
XMU2  D2   IREF VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=8 nf=4 AD=1.16 AS=1.74 PD=9.16 PS=13.74
XMU3  D3   IREF VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=16 nf=8 AD=2.32 AS=2.9 PD=18.32 PS=22.9
XMU4  D4   IREF VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=32 nf=16 AD=4.64 AS=5.22 PD=36.64 PS=41.22 ; 0.64 I0
XMS0  NS   CB0  D0  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58 ; switch, drop << 10 mV
XMS1  NS   CB1  D1  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMS2  NS   CB2  D2  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMS3  NS   CB3  D3  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58
XMS4  NS   CB4  D4  VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58

* DAC sum into an NMOS diode, copied to the bank and the sinks; a unit
* is 2 fingers of 4/2 um, so MN2 keeps VDSAT ~0.2 V at code 31, ss 105 C
XMN1  NS   NS   VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=8 nf=2 AD=1.16 AS=2.32 PD=8.58 PS=17.16
XMN2  VQC  NS   VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=32 nf=8 AD=4.64 AS=5.8 PD=34.32 PS=42.9 ; 4 x I_dac

* PMOS cascode bank, self-biased: RQ drops ~0.1 V at code 12. A unit is
* 2 fingers of 2/0.5 um: at 1 finger the bank's VSG put MN2 in triode
* from code 19 at ss 105 C (notes/layout-trim_dac-bank-headroom.md)
XMP1  A1   VQ   VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=8 AD=2.32 AS=2.9 PD=18.32 PS=22.9 ; 4 units
XMP1C VQ   VQC  A1  VDD sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=8 AD=2.32 AS=2.9 PD=18.32 PS=22.9
XRQ   VQ   VQC  VSS sky130_fd_pr__res_high_po_1p41 l=7 ; ~1.9 kohm, long so the body sets its corner swing

XMPB1  AB1  VQ  VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=56 nf=28 AD=8.12 AS=8.7 PD=64.12 PS=68.7 ; 14 units to MB1
XMPB1C X    VQC AB1 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=56 nf=28 AD=8.12 AS=8.7 PD=64.12 PS=68.7
XMPT   AT   VQ  VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=28 nf=14 AD=4.06 AS=4.64 PD=32.06 PS=36.64 ; 7 units to the tail diode
XMPTC  ITAIL VQC AT VDD sky130_fd_pr__pfet_01v8 L=0.5 W=28 nf=14 AD=4.06 AS=4.64 PD=32.06 PS=36.64
XMPB2  AB2  VQ  VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=56 nf=28 AD=8.12 AS=8.7 PD=64.12 PS=68.7 ; 14 units to the MB2 stack
XMPB2C VB2  VQC AB2 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=56 nf=28 AD=8.12 AS=8.7 PD=64.12 PS=68.7
XMPC   AC   VQ  VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=4 AD=1.16 AS=1.74 PD=9.16 PS=13.74 ; 2 units to the VC2 diode
XMPCC  VC2  VQC AC  VDD sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=4 AD=1.16 AS=1.74 PD=9.16 PS=13.74

* stage-1 reference: MB1 = M1/48 takes 14 bank units at X; the servo
* holds X at Y, which hangs under 4 units of RL's and carries the same 14
* units from the NS mirror, so X follows D1 with VDD, code and corner
XMB1  X    VB1  VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 AD=1.45 AS=2.9 PD=10.58 PS=21.16 ; 2 x 5 um, M1's finger
XMNB  Y    NS   VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=112 nf=28 AD=16.24 AS=17.4 PD=120.12 PS=128.7 ; 14 x I_dac, MB1's current
XRY1  VDD  NY1  VSS sky130_fd_pr__res_high_po_2p85 l=7 ; 4 units of RL's 12, in series: 48 RL exactly, 3.76 kohm against 48 (RL + LPK loss) = 3.88 kohm, 14 mV apart at code 12
XRY2  NY1  NY2  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRY3  NY2  NY3  VSS sky130_fd_pr__res_high_po_2p85 l=7
XRY4  NY3  Y    VSS sky130_fd_pr__res_high_po_2p85 l=7

* servo: folded cascode with an NMOS input, so X and Y may sit from 0.55 V
* up to VDD - 0.1 V; the fold sources and cascodes are bank units on VQ and
* VQC. Each input has a tail of its own and RDG between the sources: the
* slew current is the 4-unit tail, while RDG keeps the gain that the phase
* margin allows, so VB1 settles within 0.7 us of the supply ramp at ss -40 C.
XMSX  FX   X    SX   VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=2 AD=2.9 AS=5.8 PD=20.58 PS=41.16 ; 2 x I_dac, weak inversion: VGS ~0.45 V
XMSY  FY   Y    SY   VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=20 nf=2 AD=2.9 AS=5.8 PD=20.58 PS=41.16
XRDG1 SX   NDG  VSS  sky130_fd_pr__res_high_po_0p69 l=15 ; 2 units in series, ~15 kohm: gm of the pair down to ~1/6
XRDG2 NDG  SY   VSS  sky130_fd_pr__res_high_po_0p69 l=15
XMSTX SX   NS   VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=16 nf=4 AD=2.32 AS=3.48 PD=17.16 PS=25.74 ; 2 x I_dac
XMSTY SY   NS   VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=16 nf=4 AD=2.32 AS=3.48 PD=17.16 PS=25.74
XMPFX FX   VQ   VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=8 AD=2.32 AS=2.9 PD=18.32 PS=22.9 ; 4 units, 2 left for the fold
XMPFY FY   VQ   VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=8 AD=2.32 AS=2.9 PD=18.32 PS=22.9
XMCFX OX   VQC  FX  VDD sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=8 AD=2.32 AS=2.9 PD=18.32 PS=22.9 ; 4 units at half density: at 2 units FY rose and its source gave 18 of 25 uA when slewing
XMCFY VB1  VQC  FY  VDD sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=8 AD=2.32 AS=2.9 PD=18.32 PS=22.9
XMMX  OX   OX   VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58 ; L = 1 um: the mirror's pole sits well above the crossover
XMMY  VB1  OX   VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58

XCB1  VB1  VSS  sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; ~0.5 pF, RF ground for RB1
XCP   VB1  VSS  sky130_fd_pr__cap_mim_m3_1 w=55 l=55 ; ~6 pF, the servo's dominant pole: 69 deg at least (code 31, ss 105 C, extracted)

* stage-2 reference: MB2/MB3 = M2/M3 / 32, wide-swing cascode
XMB3  VB2  VC2  Z   VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 AD=1.45 AS=2.9 PD=10.58 PS=21.16
XMB2  Z    VB2  VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 AD=1.45 AS=2.9 PD=10.58 PS=21.16
XCB2  VB2  VSS  sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; ~1 pF
XMC2  VC2  VC2  VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1.5 nf=1 AD=0.435 AS=0.435 PD=3.58 PS=3.58 ; VGS ~1.0 V at 2 units

* replica tail diode
XMTD  ITAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=3 AD=2.32 AS=2.32 PD=17.16 PS=17.16 ; 3 x 4 um, MT = 24 x stays

.ends trim_dac
