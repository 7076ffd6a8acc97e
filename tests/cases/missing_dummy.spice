* NATRIM checker case missing_dummy
* ======================================================================
* missing_dummy.spice    ABBA pair with its left dummy only
* ======================================================================

.subckt missing_dummy DA DB GA GB S VSS
XD1  DA  VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2
XA1  DA  GA  S   VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2
XB1  DB  GB  S   VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2
XB2  DB  GB  S   VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2
XA2  DA  GA  S   VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2
.ends
