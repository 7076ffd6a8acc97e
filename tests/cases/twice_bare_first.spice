* NATRIM checker case twice_bare_first
* ======================================================================
* twice_bare_first.spice    two ABBA pairs on one VSS
* ======================================================================

.subckt twice_bare_first VSS
X1D1 DA1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2
X1A1 DA1 GA1 S1  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2
X1B1 DB1 GB1 S1  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2
X1B2 DB1 GB1 S1  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2
X1A2 DA1 GA1 S1  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2
X1D2 DA1 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2
X2D1 DA2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2
X2A1 DA2 GA2 S2  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2
X2B1 DB2 GB2 S2  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2
X2B2 DB2 GB2 S2  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2
X2A2 DA2 GA2 S2  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2
X2D2 DA2 VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2
.ends
