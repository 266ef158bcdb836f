* ----------------------------------------------------------------------------
* units_no_l.spice  a resistor written with no length
* ----------------------------------------------------------------------------
.subckt units_no_l A B VSS
XR1  A   n1  VSS sky130_fd_pr__res_high_po_2p85 l=7
XR2  n1  B   VSS sky130_fd_pr__res_high_po_1p41
.ends units_no_l
