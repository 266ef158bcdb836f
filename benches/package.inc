* ----------------------------------------------------------------------------
* package.inc  the IP in its package, on the board's nets
* ----------------------------------------------------------------------------
* Every signal and supply pin reaches the die through one bond wire of
* lbond (1 nH, Q 20 at 3 GHz, a .param of the run's numbers) and a 150 fF
* pad to the die ground of its domain. Each die ground reaches the board through down-bonds of 0.5 nH
* (Q 20), two a group, six of the eight the package allows. The two LS
* down-bonds in parallel (0.25 nH) are part of the degeneration, so the die
* takes the rest of LS's 0.5 nH on chip. The board's ground is node 0.
* Die-side nets end in _d; the ground groups are vssls_d, vss2_d and
* vssa_d.

.subckt bondwire A B L=1n
L1    A  M  {L}
R1    M  B  {6.2832*3e9*L/20}
.ends bondwire

* signal and logic pins, pads to the ground of their domain
XWRFI rfin   rfin_d   bondwire L={lbond}
XWRFO rfout  rfout_d  bondwire L={lbond}
XWREF vref   vref_d   bondwire L={lbond}
XWC4  code4  code4_d  bondwire L={lbond}
XWC3  code3  code3_d  bondwire L={lbond}
XWC2  code2  code2_d  bondwire L={lbond}
XWC1  code1  code1_d  bondwire L={lbond}
XWC0  code0  code0_d  bondwire L={lbond}
XWSW  swap   swap_d   bondwire L={lbond}
XWCMP cmp    cmp_d    bondwire L={lbond}
CPRFI rfin_d  vssa_d 150f
CPRFO rfout_d vss2_d 150f
CPREF vref_d  vssa_d 150f
CPC4  code4_d vssa_d 150f
CPC3  code3_d vssa_d 150f
CPC2  code2_d vssa_d 150f
CPC1  code1_d vssa_d 150f
CPC0  code0_d vssa_d 150f
CPSW  swap_d  vssa_d 150f
CPCMP cmp_d   vssa_d 150f

* supply pins, one a domain
XWD1  vdd    vdd1_d   bondwire L={lbond}
XWD2  vdd    vdd2_d   bondwire L={lbond}
XWDA  vdd    vdda_d   bondwire L={lbond}
CPD1  vdd1_d  vssa_d 150f
CPD2  vdd2_d  vss2_d 150f
CPDA  vdda_d  vssa_d 150f

* down-bonds
XDLS1 vssls_d 0 bondwire L=0.5n
XDLS2 vssls_d 0 bondwire L=0.5n
XD21  vss2_d  0 bondwire L=0.5n
XD22  vss2_d  0 bondwire L=0.5n
XD23  vss2_d  0 bondwire L=0.5n
XD24  vss2_d  0 bondwire L=0.5n
XDA1  vssa_d  0 bondwire L=0.5n
XDA2  vssa_d  0 bondwire L=0.5n

* the die, on-chip LG 2.5 nH less a 1 nH bond wire, LS 0.5 nH less 0.25 nH
Xip   rfin_d rfout_d vref_d code4_d code3_d code2_d code1_d code0_d swap_d cmp_d
+     vdd1_d vdd2_d vdda_d vssls_d vss2_d vssa_d pelwideband lg=1.5n ls=0.25n
