* quad_symmetric_other chopper quad, two rows of four switches and dummies

.subckt quad_symmetric_other IN1 IN2 OUT1 OUT2 CK CKB VSS
XS1A OUT1 CK  IN1  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
XS1B IN1  CK  OUT1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
XS2A IN2  CK  OUT2 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
XS2B OUT2 CK  IN2  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
XS3A OUT2 CKB IN1  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
XS3B IN1  CKB OUT2 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
XS4A IN2  CKB OUT1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
XS4B OUT1 CKB IN2  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
XD1  IN1  VSS VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
XD2  IN2  VSS VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
XD3  IN2  VSS VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
XD4  IN1  VSS VSS  VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
.ends
