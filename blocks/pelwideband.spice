* ----------------------------------------------------------------------------
* pelwideband.spice  analog top of the self-calibrating LNA
* ----------------------------------------------------------------------------
* Leaves: stage1, stage2, trim_dac, bias_gen, ref_divider, comparator, ind_q8.
* Wire loads (CW*) are estimates of the routes between the leaves; the
* wiring inside a drawn leaf comes with its extracted netlist.

.subckt pelwideband RFIN RFOUT VREF CODE4 CODE3 CODE2 CODE1 CODE0 SWAP CMP VDD VSS

* signal path
XCB   RFIN A1   sky130_fd_pr__cap_mim_m3_1 w=55 l=55 ; ~6 pF input block, 9 ohm at 3 GHz
XLG   A1   G1   ind_q8 L=2.5n ; with LS and Cgs, the lower resonance
XS1   G1 S1 D1 VB1 ITAIL VIP VIN VRP VRN PK1 VDD VSS stage1
XLS   S1   VSS  ind_q8 L=0.5n ; sets Re(Zin) ~ wT LS, upper resonance with the source node
XLPK  PK1  VDD  ind_q8 L=4n ; light shunt peaking against D1's capacitance
XCC   D1   G2   sky130_fd_pr__cap_mim_m3_1 w=55 l=55 ; ~6 pF interstage coupling, 0.9 of D1's swing reaches G2
XS2   G2 D2 VB2 VC2 VDD VSS stage2
XLD   D2   VDD  ind_q8 L=1n ; with CD and D2's capacitance, near 4 GHz
XCO   D2   RFOUT sky130_fd_pr__cap_mim_m3_1 w=55 l=55 ; ~6 pF output block

* bias and calibration
XBG   I0 VDD VSS bias_gen
XDAC  I0 CK4 CK3 CK2 CK1 CK0 VB1 VB2 VC2 ITAIL VDD VSS trim_dac
XDIV  VREF SWI VIP VIN VKP VKN VDD VSS ref_divider
XCMP  VRP VRN VKP VKN CMP VDD VSS comparator

* digital pins
XBC4  CODE4 VSS VSS VDD VDD CK4 sky130_fd_sc_hd__buf_1
XBC3  CODE3 VSS VSS VDD VDD CK3 sky130_fd_sc_hd__buf_1
XBC2  CODE2 VSS VSS VDD VDD CK2 sky130_fd_sc_hd__buf_1
XBC1  CODE1 VSS VSS VDD VDD CK1 sky130_fd_sc_hd__buf_1
XBC0  CODE0 VSS VSS VDD VDD CK0 sky130_fd_sc_hd__buf_1
XBSW  SWAP  VSS VSS VDD VDD SWI sky130_fd_sc_hd__buf_1

* supply decoupling
XCDD  VDD  VSS  sky130_fd_pr__cap_mim_m3_1 w=100 l=100 ; ~20 pF

* wire-load estimates of the routes between leaves, MIMs, inductors and pads;
* the wiring inside stage1, stage2 and trim_dac is in their extracted netlists.
* About 0.1 fF/um for a 2 um upper-metal route, lengths from the drawn leaves
* (stage1 ~80 x 32 um, stage2 ~94 x 40 um, trim_dac ~118 x 163 um).
CWG1  G1   VSS 15f ; LG pad to stage1, ~150 um
CWS1  S1   VSS 10f ; stage1 to LS, ~100 um
CWD1  D1   VSS 10f ; stage1 to CC's top plate, ~100 um
CWG2  G2   VSS 8f  ; CC's bottom plate to stage2, ~80 um
CWD2  D2   VSS 15f ; stage2 to LD and CO, ~150 um
CWPK  PK1  VSS 10f ; stage1 to LPK, ~100 um
CWB1  VB1  VSS 5f  ; trim_dac to stage1, ~50 um of narrow metal
CWB2  VB2  VSS 5f
CWC2  VC2  VSS 5f
CWT   ITAIL VSS 5f
CWIP  VIP  VSS 5f  ; ref_divider and comparator, not drawn: port estimates
CWIN  VIN  VSS 5f
CWKP  VKP  VSS 5f
CWKN  VKN  VSS 5f
CWRP  VRP  VSS 5f
CWRN  VRN  VSS 5f

.ends pelwideband
