* NATRIM checker case partial_shield
* ======================================================================
* partial_shield.spice    shielded signal route, beside an ABBA pair in its ring
* ======================================================================

.subckt partial_shield SIG VSS DA DB GA GB S
XD1  DA  VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2
XA1  DA  GA  S   VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2
XB1  DB  GB  S   VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2
XB2  DB  GB  S   VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2
XA2  DA  GA  S   VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2
XD2  DA  VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2
.ends
