fsm_loop: trim search closed around a behavioural gain model
* ----------------------------------------------------------------------------
* fsm_loop.sp  trim search closed around a behavioural gain model
* ----------------------------------------------------------------------------
* Test deck, not product. The gain model reads the code lines as a number of
* LSB, and its comparator says "gain high" above target. The offset is in
* LSB and keeps its sign when SWAP inverts the rest, as in the comparator.

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "$ROOT/benches/fsm_io.inc"

.param vdd=1.8
.param target=12.4
.param offset=0
.param override=0
.param word=0
.temp 27

* supply, ramped in 1 us
vsupply vsupply 0 pwl(0 0 1u {vdd})
rsupply vsupply vdd 0.5

* clock 10 MHz, rising edges 50 ns off the reset release
vclk  clk_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk  clk_src clk 50

* reset released at 2 us
vrstn rstn_src 0 pwl(0 0 2u 0 2.001u {vdd})
rrstn rstn_src rstn 50

* override level and its six-bit word
vovr  ovr_src 0 {vdd*override}
rovr  ovr_src ovr 50
vow5  ow5_src 0 {vdd*(floor(word/32) - 2*floor(word/64))}
vow4  ow4_src 0 {vdd*(floor(word/16) - 2*floor(word/32))}
vow3  ow3_src 0 {vdd*(floor(word/8) - 2*floor(word/16))}
vow2  ow2_src 0 {vdd*(floor(word/4) - 2*floor(word/8))}
vow1  ow1_src 0 {vdd*(floor(word/2) - 2*floor(word/4))}
vow0  ow0_src 0 {vdd*(word - 2*floor(word/2))}
row5  ow5_src ow5 50
row4  ow4_src ow4 50
row3  ow3_src ow3 50
row2  ow2_src ow2 50
row1  ow1_src ow1 50
row0  ow0_src ow0 50

* search
xfsm clk rstn cmp ovr ow5 ow4 ow3 ow2 ow1 ow0
+ code4 code3 code2 code1 code0 swap done rail vdd 0 sar_fsm_io

* loads of the code lines
xcl4 code4 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xcl3 code3 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xcl2 code2 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xcl1 code1 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xcl0 code0 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xcls swap  0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xcld done  0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xclr rail  0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* gain model and comparator
bgain gain 0 v = (16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / {vdd}
bcmp  cmp_raw 0 v = {vdd}/2 * (1 + tanh(((1 - 2*u(v(swap) - {vdd}/2)) * (v(gain) - {target}) + {offset}) / 0.02))
xbcmp cmp_raw 0 0 vdd vdd cmp sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(code4) v(code3) v(code2) v(code1) v(code0) v(swap) v(done) v(rail) v(gain) v(vdd)
tran 0.5n 5u
set wr_singlescale
set wr_vecnames
wrdata fsm_loop.dat v(code4) v(code3) v(code2) v(code1) v(code0) v(swap) v(done) v(rail) v(gain) v(vdd)
.endc

.end
