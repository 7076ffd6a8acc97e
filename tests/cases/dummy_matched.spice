* NATRIM checker case dummy_matched
* ======================================================================
* dummy_matched.spice    ABBA pair of 1 um by 1 um fingers
* ======================================================================

.subckt dummy_matched DA DB GA GB S VSS
XD1  DA  VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1
XA1  DA  GA  S   VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1
XB1  DB  GB  S   VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1
XB2  DB  GB  S   VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1
XA2  DA  GA  S   VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1
XD2  DA  VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1
.ends
