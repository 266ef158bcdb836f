* ----------------------------------------------------------------------------
* units_block.spice  netlist of known resistor units for the unit finder
* ----------------------------------------------------------------------------
.subckt units_block A B C VDD VSS
XR1  A   n1  VSS sky130_fd_pr__res_high_po_2p85 l=7 ; width model
XR2  n1  B   VSS sky130_fd_pr__res_high_po_2p85 l=7 ; the same unit again
XR3  B   C   VSS sky130_fd_pr__res_high_po w=0.69 l=20.7
XR4  C   VSS VSS sky130_fd_pr__res_high_po_5p73
+ l=5
* XR5 A VSS VSS sky130_fd_pr__res_high_po_0p35 l=99 (commented out)
XR6  A   C   sky130_fd_pr__res_generic_po w=8 l=1 ; no body terminal
XM1  A   B   VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=10 nf=4
XI1  A   VSS VSS VDD VDD B sky130_fd_sc_hd__inv_1
.ends units_block
