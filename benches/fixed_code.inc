* ----------------------------------------------------------------------------
* fixed_code.inc  the IP at a fixed code: supply, reference and code pins
* ----------------------------------------------------------------------------
* Included by sparams.sp, noise.sp, p1db.sp, reference.sp, loop_gain.sp,
* bias_ratio.sp and model_grid.sp. Needs .param vdd (the corner's header) and .param code
* (0 to 31) before it; `alterparam code=N` then `reset` moves the code pins.
* Each code pin is driven by a kit buffer from a source at 0 or vdd, as the
* state machine's output buffers drive it; SWAP is held low, and the bench
* terminates RFIN and RFOUT. The IP itself comes with the run's preamble,
* on the die bench (benches/die.inc) or in its package (benches/package.inc).

* bits of the code, MSB first
.param b4={floor(code/16) - 2*floor(code/32)}
.param b3={floor(code/8) - 2*floor(code/16)}
.param b2={floor(code/4) - 2*floor(code/8)}
.param b1={floor(code/2) - 2*floor(code/4)}
.param b0={code - 2*floor(code/2)}

* supply and divider reference, as the power-up rig's once settled
Vsup  vsup 0  {vdd}
Rsup  vsup vdd 0.05
Vref  vrefs 0 1.2
Rref  vrefs vref 100

* code pins
Vt4 t4 0 {b4*vdd}
Xt4 t4 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_2
Vt3 t3 0 {b3*vdd}
Xt3 t3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_2
Vt2 t2 0 {b2*vdd}
Xt2 t2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_2
Vt1 t1 0 {b1*vdd}
Xt1 t1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_2
Vt0 t0 0 {b0*vdd}
Xt0 t0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_2
Xts   0 0 0 vdd vdd swap sky130_fd_sc_hd__buf_2

* bias_gen has a zero-current state: start the operating point off it
.nodeset v(xip.xbg.vn)=0.65
