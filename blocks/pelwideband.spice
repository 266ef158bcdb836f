* ----------------------------------------------------------------------------
* pelwideband.spice  analog top of the self-calibrating LNA
* ----------------------------------------------------------------------------
* Leaves: stage1, stage2, trim_dac, ref_divider, comparator, ind_q8.
* Wire loads (CW*) are estimates at the leaves' ports, to be dropped once a
* leaf is drawn and extracted.

.subckt pelwideband RFIN RFOUT IREF VREF CODE4 CODE3 CODE2 CODE1 CODE0 SWAP CMP VDD VSS

* signal path
XCB   RFIN A1   sky130_fd_pr__cap_mim_m3_1 w=55 l=55 ; ~6 pF input block, 9 ohm at 3 GHz
XLG   A1   G1   ind_q8 L=2.8n ; with LS and Cgs, the lower resonance
XS1   G1 S1 D1 VB1 ITAIL VIP VIN VRP VRN PK1 VDD VSS stage1
XLS   S1   VSS  ind_q8 L=0.5n ; sets Re(Zin) ~ wT LS, upper resonance with the source node
XLPK  PK1  VDD  ind_q8 L=6n ; shunt peaking of RL against D1's capacitance
XCC   D1   G2   sky130_fd_pr__cap_mim_m3_1 w=39 l=39 ; ~3 pF interstage coupling
XS2   G2 D2 VB2 VC2 VDD VSS stage2
XLD   D2   VDD  ind_q8 L=2n ; with CD and D2's capacitance, near 4 GHz
XCO   D2   RFOUT sky130_fd_pr__cap_mim_m3_1 w=55 l=55 ; ~6 pF output block

* bias and calibration
XDAC  IREF CK4 CK3 CK2 CK1 CK0 VB1 VB2 VC2 ITAIL VDD VSS trim_dac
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

* wire-load estimates
CWG1  G1   VSS 20f
CWS1  S1   VSS 20f
CWD1  D1   VSS 20f
CWG2  G2   VSS 15f
CWD2  D2   VSS 20f
CWPK  PK1  VSS 10f
CWB1  VB1  VSS 5f
CWB2  VB2  VSS 5f
CWC2  VC2  VSS 5f
CWT   ITAIL VSS 5f
CWIP  VIP  VSS 5f
CWIN  VIN  VSS 5f
CWKP  VKP  VSS 5f
CWKN  VKN  VSS 5f
CWRP  VRP  VSS 5f
CWRN  VRN  VSS 5f

.ends pelwideband
