* ----------------------------------------------------------------------------
* ind_q8.spice  lumped inductor, Q = 8 at 3 GHz
* ----------------------------------------------------------------------------
* Off-core spiral model: series loss sized for Q = 8 at 3 GHz, noisy, carries DC.

.subckt ind_q8 A B L=1n
L1 A M {L}
R1 M B {6.2832*3e9*L/8}
.ends ind_q8
