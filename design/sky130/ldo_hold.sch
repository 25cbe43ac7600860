v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VG and VBPC hold switches} 0 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VREG}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=NRDY}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=VG}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=VBPC}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MI1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 -230 20 -250 {lab=VREG}
C {lab_pin.sym} 20 -250 0 1 {name=l5 sig_type=std_logic lab=VREG}
N 20 -170 20 -150 {lab=RDY}
C {lab_pin.sym} 20 -150 0 1 {name=l6 sig_type=std_logic lab=RDY}
N -20 -200 -60 -200 {lab=NRDY}
C {lab_pin.sym} -60 -200 0 0 {name=l7 sig_type=std_logic lab=NRDY}
N 20 -200 60 -200 {lab=VREG}
C {lab_pin.sym} 60 -200 0 1 {name=l8 sig_type=std_logic lab=VREG}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=MI2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -80 20 -100 {lab=RDY}
C {lab_pin.sym} 20 -100 0 1 {name=l9 sig_type=std_logic lab=RDY}
N 20 -20 20 0 {lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
N -20 -50 -60 -50 {lab=NRDY}
C {lab_pin.sym} -60 -50 0 0 {name=l11 sig_type=std_logic lab=NRDY}
N 20 -50 60 -50 {lab=VSS}
C {lab_pin.sym} 60 -50 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 250 -200 0 0 {name=MH L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 270 -230 270 -250 {lab=VREG}
C {lab_pin.sym} 270 -250 0 1 {name=l13 sig_type=std_logic lab=VREG}
N 270 -170 270 -150 {lab=VG}
C {lab_pin.sym} 270 -150 0 1 {name=l14 sig_type=std_logic lab=VG}
N 230 -200 190 -200 {lab=RDY}
C {lab_pin.sym} 190 -200 0 0 {name=l15 sig_type=std_logic lab=RDY}
N 270 -200 310 -200 {lab=VREG}
C {lab_pin.sym} 310 -200 0 1 {name=l16 sig_type=std_logic lab=VREG}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -200 0 0 {name=MHC L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 520 -230 520 -250 {lab=VREG}
C {lab_pin.sym} 520 -250 0 1 {name=l17 sig_type=std_logic lab=VREG}
N 520 -170 520 -150 {lab=VBPC}
C {lab_pin.sym} 520 -150 0 1 {name=l18 sig_type=std_logic lab=VBPC}
N 480 -200 440 -200 {lab=RDY}
C {lab_pin.sym} 440 -200 0 0 {name=l19 sig_type=std_logic lab=RDY}
N 520 -200 560 -200 {lab=VREG}
C {lab_pin.sym} 560 -200 0 1 {name=l20 sig_type=std_logic lab=VREG}
