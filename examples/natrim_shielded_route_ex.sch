v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {natrim_shielded_route_ex
Shielded metal 2 route from a driving inverter to a loading inverter} -20 -670 0 0 0.5 0.5 {}
T {SIG runs on metal 2 between VSS shields
on metal 1, 2 and 3. The route itself
holds no device.} -20 40 0 0 0.3 0.3 {}
T {Driver} 280 -550 0 0 0.4 0.4 {}
T {Load} 680 -550 0 0 0.4 0.4 {}
N 300 -440 320 -440 {lab=IN}
N 360 -440 450 -440 {lab=VDD}
N 360 -490 360 -470 {lab=SIG}
N 360 -410 360 -390 {lab=VDD}
N 300 -180 320 -180 {lab=IN}
N 360 -180 450 -180 {lab=VSS}
N 360 -230 360 -210 {lab=SIG}
N 360 -150 360 -130 {lab=VSS}
N 700 -440 720 -440 {lab=SIG}
N 760 -440 850 -440 {lab=VDD}
N 760 -490 760 -470 {lab=OUT}
N 760 -410 760 -390 {lab=VDD}
N 700 -180 720 -180 {lab=SIG}
N 760 -180 850 -180 {lab=VSS}
N 760 -230 760 -210 {lab=OUT}
N 760 -150 760 -130 {lab=VSS}
C {devices/ipin.sym} 20 -440 0 0 {name=p1 lab=IN sim_pinnumber=1}
C {devices/opin.sym} 40 -400 0 0 {name=p2 lab=OUT sim_pinnumber=2}
C {devices/iopin.sym} 0 -360 0 0 {name=p3 lab=VDD sim_pinnumber=3}
C {devices/iopin.sym} 0 -320 0 0 {name=p4 lab=VSS sim_pinnumber=4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 -440 0 0 {name=DRVP
W=2
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -440 0 0 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 450 -440 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 -490 2 1 {name=l3 sig_type=std_logic lab=SIG}
C {devices/lab_pin.sym} 360 -390 2 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 340 -180 0 0 {name=DRVN
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -180 0 0 {name=l5 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 450 -180 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 -230 2 1 {name=l7 sig_type=std_logic lab=SIG}
C {devices/lab_pin.sym} 360 -130 2 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 -440 0 0 {name=LOADP
W=2
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -440 0 0 {name=l9 sig_type=std_logic lab=SIG}
C {devices/lab_pin.sym} 850 -440 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 760 -490 2 1 {name=l11 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 760 -390 2 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 -180 0 0 {name=LOADN
W=1
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -180 0 0 {name=l13 sig_type=std_logic lab=SIG}
C {devices/lab_pin.sym} 850 -180 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 -230 2 1 {name=l15 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 760 -130 2 1 {name=l16 sig_type=std_logic lab=VSS}
