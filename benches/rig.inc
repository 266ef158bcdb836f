* ----------------------------------------------------------------------------
* rig.inc  power-up test fixture around the whole IP
* ----------------------------------------------------------------------------
* Needs .param vdd, vref_pin (VREF, 1.2 V), tovr (override start), tone (RFIN EMF, V peak), ftone and
* tdelay (tone start). Supply ramps 0 to vdd in 1 us; reset releases at 2 us;
* CLK is 10 MHz with rising edges at 50 ns + k 100 ns.

.include "../blocks/pelwideband.spice"
.include "fsm_io.inc"

* supply, references
Vsup  vsup 0   PWL(0 0 1u {vdd})
Rsup  vsup vdd 0.05
Vref  vrefs 0  PWL(0 0 1u {vref_pin})
Rref  vrefs vref 100

* clock, reset
Vclk  clks 0   PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Rclk  clks clk 50
Vrst  rsts 0   PWL(0 0 2u 0 2.001u {vdd})
Rrst  rsts rstn 50

* override: OVR rises 300 ns before the first word; word n holds from tovr + n 200 ns;
* OVR falls 100 ns after the last word, and the search runs again
Vovr  ovrs 0   PWL(0 0 {tovr-300n} 0 {tovr-299n} {vdd} {tovr+12.9u} {vdd} {tovr+12.901u} 0)
Rovr  ovrs ovr 1k
Vow0  ow0s 0   PULSE(0 {vdd} {tovr+200n} 1n 1n {200n-1n} 400n)
Vow1  ow1s 0   PULSE(0 {vdd} {tovr+400n} 1n 1n {400n-1n} 800n)
Vow2  ow2s 0   PULSE(0 {vdd} {tovr+800n} 1n 1n {800n-1n} 1.6u)
Vow3  ow3s 0   PULSE(0 {vdd} {tovr+1.6u} 1n 1n {1.6u-1n} 3.2u)
Vow4  ow4s 0   PULSE(0 {vdd} {tovr+3.2u} 1n 1n {3.2u-1n} 6.4u)
Vow5  ow5s 0   PULSE(0 {vdd} {tovr+6.4u} 1n 1n {6.4u-1n} 12.8u)
Row0  ow0s ow0 1k
Row1  ow1s ow1 1k
Row2  ow2s ow2 1k
Row3  ow3s ow3 1k
Row4  ow4s ow4 1k
Row5  ow5s ow5 1k

* trim search
Xfsm  clk rstn cmp ovr ow5 ow4 ow3 ow2 ow1 ow0 code4 code3 code2 code1 code0 swap done rail vdd 0 sar_fsm_io

* the IP between 50-ohm ports, on the die bench's nets
Vrf   rfs  0   SIN(0 {tone} {ftone} {tdelay})
Rrf   rfs  rfin 50
.include "die.inc"
Rout  rfout 0  50
