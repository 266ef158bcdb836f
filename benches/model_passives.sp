model_passives: resistor unit, MIMs and I0 of the model bench at one res/cap corner
* ----------------------------------------------------------------------------
* model_passives.sp  passive scales and I0 at one res/cap corner
* ----------------------------------------------------------------------------
* Run by pelwideband.modelbench three times in its run folder, at the corner's
* process with the res/cap typical, high and low. Written by the bench:
*   passives_preamble.inc  the corner's models with that res/cap, the cells
*                          ($SIGNOFF_NETLIST) and the kit's standard cells
*   passives.inc           .param cdw, cdl (CD) and mimw, miml (CB, CC, CO)
* At each temperature and supply of the model's grid it prints:
*   r_unit  one unit of RL, RS, RD and RB (res_high_po_2p85 l=7) at 0.1 V
*   c_mim   the top's MIM and c_cd stage2's CD, from an .ac at 3 GHz
*   i0      bias_gen's I0 into trim_dac's reference at code 12

.include "passives_preamble.inc"
.include "passives.inc"

* resistor unit
Vru   ru    0  0.1
XRU   ru    0  0 sky130_fd_pr__res_high_po_2p85 l=7

* MIMs against an AC source, plates as in the top
Vcm   cm    0  dc 0 ac 1
XCM   cm    0  sky130_fd_pr__cap_mim_m3_1 w={mimw} l={miml}
Vcd   cd    0  dc 0 ac 1
XCD   cd    0  sky130_fd_pr__cap_mim_m3_1 w={cdw} l={cdl}

* bias_gen into the DAC at code 12; Vi0 reads I0
Vsup  vsup  0  1.8
Rsup  vsup  vdd 0.05
Xbg   i0    vdd 0 bias_gen
Vi0   iref  i0  0
Xb4   0     0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
Xb3   vdd   0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
Xb2   vdd   0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
Xb1   0     0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
Xb0   0     0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
Xdac  iref  code4 code3 code2 code1 code0 vb1 vb2 vc2 itail vdd 0 trim_dac
XRB1  g1    vb1 0 sky130_fd_pr__res_high_po w=1.41 l=20
CG1   g1    0  6.6p
XRB2  g2    vb2 0 sky130_fd_pr__res_high_po w=1.41 l=20
CG2   g2    0  6.6p

* bias_gen has a zero-current state: start the operating point off it
.nodeset v(xbg.vn)=0.65

.control
let n = 0
foreach tc -40 0 50 105
  option temp=$tc
  foreach supply 1.62 1.98
    alter vsup dc=$supply
    op
    echo passive_point = $&n
    echo passive_temp = $tc
    echo passive_vdd = $supply
    let q = -0.1 / i(vru)
    echo r_unit = $&q
    let q = i(vi0)
    echo i0 = $&q
    ac lin 1 3e9 3e9
    let q = -imag(i(vcm)) / (2 * pi * 3e9)
    echo c_mim = $&q
    let q = -imag(i(vcd)) / (2 * pi * 3e9)
    echo c_cd = $&q
    let n = n + 1
  end
end
.endc
.end
