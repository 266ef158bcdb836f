* ----------------------------------------------------------------------------
* pelwideband.spice  analog top of the self-calibrating LNA
* ----------------------------------------------------------------------------
* Leaves: stage1, stage2, trim_dac, bias_gen, ref_divider, comparator; the
* inductors are ind_q8. Three supplies and three grounds, each on pins of
* its own:
*   VDD1  stage 1's load and replica      VSSLS  LS's return, nothing else
*   VDD2  stage 2's load                  VSS2   stage 2's source, its decoupling
*   VDDA  bias, DAC, divider, comparator  VSSA   bias, DAC, divider, comparator,
*         and the code buffers                   logic, stage 1's substrate
* LG and LS are the whole gate and source inductances from the board: on a
* die bench each is one inductor; in a package the bench passes their
* on-chip shares as lg and ls, and RFIN's bond wire and VSSLS's down-bonds
* make up the rest.
* Stage 2's signal current and LS's return never share a wire, since 0.1 nH
* of common ground already closes a loop from the output to the input.
* Wire loads (CW*) are estimates of the routes between the leaves; the
* wiring inside a drawn leaf comes with its extracted netlist. CP* are the
* substrate capacitances of the undrawn MIMs' plates.

.subckt pelwideband RFIN RFOUT VREF CODE4 CODE3 CODE2 CODE1 CODE0 SWAP CMP
+ VDD1 VDD2 VDDA VSSLS VSS2 VSSA lg=2.5n ls=0.5n

* signal path
XCB   A1   RFIN sky130_fd_pr__cap_mim_m3_1 w=55 l=55 ; ~6 pF input block, 9 ohm at 3 GHz, bottom plate on the 50-ohm side
XLG   A1   G1   ind_q8 L={lg} ; with LS and Cgs, the lower resonance
XS1   G1 S1 D1 VB1 ITAIL VIP VIN VRP VRN PK1 VDD1 VSSA stage1
XLS   S1   VSSLS ind_q8 L={ls} ; sets Re(Zin) ~ wT LS, upper resonance with the source node
XLPK  PK1  VDD1 ind_q8 L=1n ; 19 ohm at 3 GHz against RL 78: D1 stays mostly resistive in band, so the trimmed gain follows RL (4 nH peaked D1 and let RL damp the peak); 1 nH rather than 0.5 keeps 0.3 dB of package S21 at 4 GHz, ss_hot
XCC   D1   G2   sky130_fd_pr__cap_mim_m3_1 w=55 l=55 ; ~6 pF interstage coupling, 0.9 of D1's swing reaches G2
XS2   G2 D2 VB2 VC2 VDD2 VSS2 stage2
XLD   D2   VDD2 ind_q8 L=1n ; with CD and D2's capacitance, near 4 GHz
XCO   D2   RFOUT sky130_fd_pr__cap_mim_m3_1 w=55 l=55 ; ~6 pF output block

* bias and calibration
XBG   I0 VDDA VSSA bias_gen
XDAC  I0 CK4 CK3 CK2 CK1 CK0 VB1 VB2 VC2 ITAIL VDDA VSSA trim_dac
XDIV  VREF SWI VIP VIN VKP VKN VDDA VSSA ref_divider
XCMP  VRP VRN VKP VKN CMP VDDA VSSA comparator

* digital pins
XBC4  CODE4 VSSA VSSA VDDA VDDA CK4 sky130_fd_sc_hd__buf_1
XBC3  CODE3 VSSA VSSA VDDA VDDA CK3 sky130_fd_sc_hd__buf_1
XBC2  CODE2 VSSA VSSA VDDA VDDA CK2 sky130_fd_sc_hd__buf_1
XBC1  CODE1 VSSA VSSA VDDA VDDA CK1 sky130_fd_sc_hd__buf_1
XBC0  CODE0 VSSA VSSA VDDA VDDA CK0 sky130_fd_sc_hd__buf_1
XBSW  SWAP  VSSA VSSA VDDA VDDA SWI sky130_fd_sc_hd__buf_1

* supply decoupling, one damped MOS capacitor a domain
* Stage 2's shunt LD sees its supply in series, so VDD2 must stay a few
* ohm up to 4 GHz: 40 pF puts the wires' resonance (1 nH and the 0.125 nH
* of VSS2's down-bonds) at 0.8 GHz, and RE2 near half of sqrt(L/C) keeps
* its Q under 2. The thin-oxide channel alone has a few milliohm of loss,
* so each resistor sets the damping.
XRE1  VDD1 DE1  sky130_fd_pr__res_generic_po w=8 l=1 ; ~6 ohm
XME1  VSSA DE1  VSSA VSSA sky130_fd_pr__nfet_01v8 L=2 W=1200 nf=300 AD=174 AS=175.16 PD=1287 PS=1295.58 ; ~19 pF, 300 x 4/2 um
XRE2  VDD2 DE2  sky130_fd_pr__res_generic_po w=18 l=1 ; ~2.7 ohm
XME2  VSS2 DE2  VSS2 VSS2 sky130_fd_pr__nfet_01v8 L=2 W=2400 nf=600 AD=348 AS=349.16 PD=2574 PS=2582.58 ; ~38 pF, 600 x 4/2 um
XREA  VDDA DEA  sky130_fd_pr__res_generic_po w=4 l=1 ; ~12 ohm
XMEA  VSSA DEA  VSSA VSSA sky130_fd_pr__nfet_01v8 L=2 W=600 nf=150 AD=87 AS=88.16 PD=643.5 PS=652.08 ; ~10 pF, 150 x 4/2 um

* substrate under the undrawn MIMs, from the SKY130 Magic technology file
* (section extract, style ngspice: metal3 and metal4 area and perimeter
* capacitance to substrate), as Magic extracts each MIM drawn by the kit's
* generator as a 2 x 2 array of 27.5 um units (30 um at most a unit):
* 55 fF under the bottom plate, 7 fF under the top plate's landing
CPCBB RFIN  VSSA 55f
CPCBT A1    VSSA 7f
CPCCT D1    VSSA 7f
CPCCB G2    VSS2 55f
CPCOT D2    VSS2 7f
CPCOB RFOUT VSS2 55f

* substrate between the grounds' taps, ~100 um of 10 ohm cm p- silicon
RSUB2 VSSA VSS2 300

* wire-load estimates of the routes between leaves, MIMs, inductors and pads;
* the wiring inside every leaf is in its extracted netlist.
* About 0.1 fF/um for a 2 um upper-metal route, lengths from the drawn leaves
* (stage1 ~80 x 32 um, stage2 ~94 x 40 um, trim_dac ~118 x 163 um).
CWG1  G1   VSSA 15f ; LG pad to stage1, ~150 um
CWS1  S1   VSSA 10f ; stage1 to LS, ~100 um
CWD1  D1   VSSA 10f ; stage1 to CC's top plate, ~100 um
CWG2  G2   VSS2 8f  ; CC's bottom plate to stage2, ~80 um
CWD2  D2   VSS2 15f ; stage2 to LD and CO, ~150 um
CWPK  PK1  VSSA 10f ; stage1 to LPK, ~100 um
CWB1  VB1  VSSA 5f  ; trim_dac to stage1, ~50 um of narrow metal
CWB2  VB2  VSSA 5f
CWC2  VC2  VSSA 5f
CWT   ITAIL VSSA 5f
CWIP  VIP  VSSA 5f  ; ref_divider to stage1 and the comparator: DC lines, estimates until the top is drawn
CWIN  VIN  VSSA 5f
CWKP  VKP  VSSA 5f
CWKN  VKN  VSSA 5f
CWRP  VRP  VSSA 5f
CWRN  VRN  VSSA 5f

.ends pelwideband
