v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Folded-cascode error amplifier} 0 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VREG}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=VREF}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=VFB}
C {opin.sym} -400 -320 0 0 {name=p5 lab=VG}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=VBP}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=VBN}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=VBNC}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=VBPC}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=FB}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=PB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MT L=8 W=4 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 -330 20 -350 {lab=VREG}
C {lab_pin.sym} 20 -350 0 1 {name=l10 sig_type=std_logic lab=VREG}
N 20 -270 20 -250 {lab=VCS}
C {lab_pin.sym} 20 -250 0 1 {name=l11 sig_type=std_logic lab=VCS}
N -20 -300 -60 -300 {lab=VBP}
C {lab_pin.sym} -60 -300 0 0 {name=l12 sig_type=std_logic lab=VBP}
N 20 -300 60 -300 {lab=VREG}
C {lab_pin.sym} 60 -300 0 1 {name=l13 sig_type=std_logic lab=VREG}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -150 -150 0 0 {name=M1A L=4 W=59.4 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -130 -180 -130 -200 {lab=VCS}
C {lab_pin.sym} -130 -200 0 1 {name=l14 sig_type=std_logic lab=VCS}
N -130 -120 -130 -100 {lab=FA}
C {lab_pin.sym} -130 -100 0 1 {name=l15 sig_type=std_logic lab=FA}
N -170 -150 -210 -150 {lab=VFB}
C {lab_pin.sym} -210 -150 0 0 {name=l16 sig_type=std_logic lab=VFB}
N -130 -150 -90 -150 {lab=VCS}
C {lab_pin.sym} -90 -150 0 1 {name=l17 sig_type=std_logic lab=VCS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 150 -150 0 0 {name=M1B L=4 W=59.4 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 170 -180 170 -200 {lab=VCS}
C {lab_pin.sym} 170 -200 0 1 {name=l18 sig_type=std_logic lab=VCS}
N 170 -120 170 -100 {lab=FB}
C {lab_pin.sym} 170 -100 0 1 {name=l19 sig_type=std_logic lab=FB}
N 130 -150 90 -150 {lab=VREF}
C {lab_pin.sym} 90 -150 0 0 {name=l20 sig_type=std_logic lab=VREF}
N 170 -150 210 -150 {lab=VCS}
C {lab_pin.sym} 210 -150 0 1 {name=l21 sig_type=std_logic lab=VCS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=M4A L=16 W=18.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 420 -430 420 -450 {lab=VREG}
C {lab_pin.sym} 420 -450 0 1 {name=l22 sig_type=std_logic lab=VREG}
N 420 -370 420 -350 {lab=PA}
C {lab_pin.sym} 420 -350 0 1 {name=l23 sig_type=std_logic lab=PA}
N 380 -400 340 -400 {lab=DA}
C {lab_pin.sym} 340 -400 0 0 {name=l24 sig_type=std_logic lab=DA}
N 420 -400 460 -400 {lab=VREG}
C {lab_pin.sym} 460 -400 0 1 {name=l25 sig_type=std_logic lab=VREG}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -400 0 0 {name=M4B L=16 W=18.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 720 -430 720 -450 {lab=VREG}
C {lab_pin.sym} 720 -450 0 1 {name=l26 sig_type=std_logic lab=VREG}
N 720 -370 720 -350 {lab=PB}
C {lab_pin.sym} 720 -350 0 1 {name=l27 sig_type=std_logic lab=PB}
N 680 -400 640 -400 {lab=DA}
C {lab_pin.sym} 640 -400 0 0 {name=l28 sig_type=std_logic lab=DA}
N 720 -400 760 -400 {lab=VREG}
C {lab_pin.sym} 760 -400 0 1 {name=l29 sig_type=std_logic lab=VREG}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -250 0 0 {name=M5A L=1 W=6.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 420 -280 420 -300 {lab=PA}
C {lab_pin.sym} 420 -300 0 1 {name=l30 sig_type=std_logic lab=PA}
N 420 -220 420 -200 {lab=DA}
C {lab_pin.sym} 420 -200 0 1 {name=l31 sig_type=std_logic lab=DA}
N 380 -250 340 -250 {lab=VBPC}
C {lab_pin.sym} 340 -250 0 0 {name=l32 sig_type=std_logic lab=VBPC}
N 420 -250 460 -250 {lab=VREG}
C {lab_pin.sym} 460 -250 0 1 {name=l33 sig_type=std_logic lab=VREG}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -250 0 0 {name=M5B L=1 W=6.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 720 -280 720 -300 {lab=PB}
C {lab_pin.sym} 720 -300 0 1 {name=l34 sig_type=std_logic lab=PB}
N 720 -220 720 -200 {lab=VG}
C {lab_pin.sym} 720 -200 0 1 {name=l35 sig_type=std_logic lab=VG}
N 680 -250 640 -250 {lab=VBPC}
C {lab_pin.sym} 640 -250 0 0 {name=l36 sig_type=std_logic lab=VBPC}
N 720 -250 760 -250 {lab=VREG}
C {lab_pin.sym} 760 -250 0 1 {name=l37 sig_type=std_logic lab=VREG}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -100 0 0 {name=M3A L=1 W=5.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 420 -130 420 -150 {lab=DA}
C {lab_pin.sym} 420 -150 0 1 {name=l38 sig_type=std_logic lab=DA}
N 420 -70 420 -50 {lab=FA}
C {lab_pin.sym} 420 -50 0 1 {name=l39 sig_type=std_logic lab=FA}
N 380 -100 340 -100 {lab=VBNC}
C {lab_pin.sym} 340 -100 0 0 {name=l40 sig_type=std_logic lab=VBNC}
N 420 -100 460 -100 {lab=VSS}
C {lab_pin.sym} 460 -100 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 -100 0 0 {name=M3B L=1 W=5.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 720 -130 720 -150 {lab=VG}
C {lab_pin.sym} 720 -150 0 1 {name=l42 sig_type=std_logic lab=VG}
N 720 -70 720 -50 {lab=FB}
C {lab_pin.sym} 720 -50 0 1 {name=l43 sig_type=std_logic lab=FB}
N 680 -100 640 -100 {lab=VBNC}
C {lab_pin.sym} 640 -100 0 0 {name=l44 sig_type=std_logic lab=VBNC}
N 720 -100 760 -100 {lab=VSS}
C {lab_pin.sym} 760 -100 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=M2A L=16 W=18.55 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 20 420 0 {lab=FA}
C {lab_pin.sym} 420 0 0 1 {name=l46 sig_type=std_logic lab=FA}
N 420 80 420 100 {lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l47 sig_type=std_logic lab=VSS}
N 380 50 340 50 {lab=VBN}
C {lab_pin.sym} 340 50 0 0 {name=l48 sig_type=std_logic lab=VBN}
N 420 50 460 50 {lab=VSS}
C {lab_pin.sym} 460 50 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 50 0 0 {name=M2B L=16 W=18.55 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 720 20 720 0 {lab=FB}
C {lab_pin.sym} 720 0 0 1 {name=l50 sig_type=std_logic lab=FB}
N 720 80 720 100 {lab=VSS}
C {lab_pin.sym} 720 100 0 1 {name=l51 sig_type=std_logic lab=VSS}
N 680 50 640 50 {lab=VBN}
C {lab_pin.sym} 640 50 0 0 {name=l52 sig_type=std_logic lab=VBN}
N 720 50 760 50 {lab=VSS}
C {lab_pin.sym} 760 50 0 1 {name=l53 sig_type=std_logic lab=VSS}
