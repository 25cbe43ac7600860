v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Agreement amplifier, folded cascode and PMOS common-source stage (SKY130)} -400 -440 0 0 0.4 0.4 {}
C {iopin.sym} -400 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=VFB}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=VREF}
C {iopin.sym} -400 -260 0 0 {name=p5 lab=VCS}
C {iopin.sym} -400 -240 0 0 {name=p6 lab=VBN}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=VBNC}
C {ipin.sym} -400 -200 0 0 {name=p8 lab=VBPC}
C {opin.sym} -400 -180 0 0 {name=p9 lab=VG}
C {iopin.sym} -400 -160 0 0 {name=p10 lab=PB}
C {opin.sym} -400 -140 0 0 {name=p11 lab=VOUT}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1A L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 -230 20 -250 {lab=VCS}
C {lab_pin.sym} 20 -250 0 1 {name=l1 sig_type=std_logic lab=VCS}
N 20 -170 20 -150 {lab=FA}
C {lab_pin.sym} 20 -150 0 1 {name=l2 sig_type=std_logic lab=FA}
N -20 -200 -60 -200 {lab=VFB}
C {lab_pin.sym} -60 -200 0 0 {name=l3 sig_type=std_logic lab=VFB}
N 20 -200 60 -200 {lab=VCS}
C {lab_pin.sym} 60 -200 0 1 {name=l4 sig_type=std_logic lab=VCS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1B L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 -30 20 -50 {lab=VCS}
C {lab_pin.sym} 20 -50 0 1 {name=l5 sig_type=std_logic lab=VCS}
N 20 30 20 50 {lab=FB}
C {lab_pin.sym} 20 50 0 1 {name=l6 sig_type=std_logic lab=FB}
N -20 0 -60 0 {lab=VREF}
C {lab_pin.sym} -60 0 0 0 {name=l7 sig_type=std_logic lab=VREF}
N 20 0 60 0 {lab=VCS}
C {lab_pin.sym} 60 0 0 1 {name=l8 sig_type=std_logic lab=VCS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=M2A L=4 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 -230 320 -250 {lab=FA}
C {lab_pin.sym} 320 -250 0 1 {name=l9 sig_type=std_logic lab=FA}
N 320 -170 320 -150 {lab=VSS}
C {lab_pin.sym} 320 -150 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 280 -200 240 -200 {lab=VBN}
C {lab_pin.sym} 240 -200 0 0 {name=l11 sig_type=std_logic lab=VBN}
N 320 -200 360 -200 {lab=VSS}
C {lab_pin.sym} 360 -200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2B L=4 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 -30 320 -50 {lab=FB}
C {lab_pin.sym} 320 -50 0 1 {name=l13 sig_type=std_logic lab=FB}
N 320 30 320 50 {lab=VSS}
C {lab_pin.sym} 320 50 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 280 0 240 0 {lab=VBN}
C {lab_pin.sym} 240 0 0 0 {name=l15 sig_type=std_logic lab=VBN}
N 320 0 360 0 {lab=VSS}
C {lab_pin.sym} 360 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M2R L=4 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 170 320 150 {lab=VBN}
C {lab_pin.sym} 320 150 0 1 {name=l17 sig_type=std_logic lab=VBN}
N 320 230 320 250 {lab=VSS}
C {lab_pin.sym} 320 250 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 280 200 240 200 {lab=VBN}
C {lab_pin.sym} 240 200 0 0 {name=l19 sig_type=std_logic lab=VBN}
N 320 200 360 200 {lab=VSS}
C {lab_pin.sym} 360 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M3A L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 -230 620 -250 {lab=DA}
C {lab_pin.sym} 620 -250 0 1 {name=l21 sig_type=std_logic lab=DA}
N 620 -170 620 -150 {lab=FA}
C {lab_pin.sym} 620 -150 0 1 {name=l22 sig_type=std_logic lab=FA}
N 580 -200 540 -200 {lab=VBNC}
C {lab_pin.sym} 540 -200 0 0 {name=l23 sig_type=std_logic lab=VBNC}
N 620 -200 660 -200 {lab=VSS}
C {lab_pin.sym} 660 -200 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3B L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 -30 620 -50 {lab=VG}
C {lab_pin.sym} 620 -50 0 1 {name=l25 sig_type=std_logic lab=VG}
N 620 30 620 50 {lab=FB}
C {lab_pin.sym} 620 50 0 1 {name=l26 sig_type=std_logic lab=FB}
N 580 0 540 0 {lab=VBNC}
C {lab_pin.sym} 540 0 0 0 {name=l27 sig_type=std_logic lab=VBNC}
N 620 0 660 0 {lab=VSS}
C {lab_pin.sym} 660 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M4A L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 920 -230 920 -250 {lab=PA}
C {lab_pin.sym} 920 -250 0 1 {name=l29 sig_type=std_logic lab=PA}
N 920 -170 920 -150 {lab=DA}
C {lab_pin.sym} 920 -150 0 1 {name=l30 sig_type=std_logic lab=DA}
N 880 -200 840 -200 {lab=VBPC}
C {lab_pin.sym} 840 -200 0 0 {name=l31 sig_type=std_logic lab=VBPC}
N 920 -200 960 -200 {lab=VDD}
C {lab_pin.sym} 960 -200 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4B L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 920 -30 920 -50 {lab=PB}
C {lab_pin.sym} 920 -50 0 1 {name=l33 sig_type=std_logic lab=PB}
N 920 30 920 50 {lab=VG}
C {lab_pin.sym} 920 50 0 1 {name=l34 sig_type=std_logic lab=VG}
N 880 0 840 0 {lab=VBPC}
C {lab_pin.sym} 840 0 0 0 {name=l35 sig_type=std_logic lab=VBPC}
N 920 0 960 0 {lab=VDD}
C {lab_pin.sym} 960 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M5A L=4 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1220 -230 1220 -250 {lab=VDD}
C {lab_pin.sym} 1220 -250 0 1 {name=l37 sig_type=std_logic lab=VDD}
N 1220 -170 1220 -150 {lab=PA}
C {lab_pin.sym} 1220 -150 0 1 {name=l38 sig_type=std_logic lab=PA}
N 1180 -200 1140 -200 {lab=DA}
C {lab_pin.sym} 1140 -200 0 0 {name=l39 sig_type=std_logic lab=DA}
N 1220 -200 1260 -200 {lab=VDD}
C {lab_pin.sym} 1260 -200 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M5B L=4 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1220 -30 1220 -50 {lab=VDD}
C {lab_pin.sym} 1220 -50 0 1 {name=l41 sig_type=std_logic lab=VDD}
N 1220 30 1220 50 {lab=PB}
C {lab_pin.sym} 1220 50 0 1 {name=l42 sig_type=std_logic lab=PB}
N 1180 0 1140 0 {lab=DA}
C {lab_pin.sym} 1140 0 0 0 {name=l43 sig_type=std_logic lab=DA}
N 1220 0 1260 0 {lab=VDD}
C {lab_pin.sym} 1260 0 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M6 L=0.5 W=800 nf=160 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1520 -30 1520 -50 {lab=VDD}
C {lab_pin.sym} 1520 -50 0 1 {name=l45 sig_type=std_logic lab=VDD}
N 1520 30 1520 50 {lab=VOUT}
C {lab_pin.sym} 1520 50 0 1 {name=l46 sig_type=std_logic lab=VOUT}
N 1480 0 1440 0 {lab=VG}
C {lab_pin.sym} 1440 0 0 0 {name=l47 sig_type=std_logic lab=VG}
N 1520 0 1560 0 {lab=VDD}
C {lab_pin.sym} 1560 0 0 1 {name=l48 sig_type=std_logic lab=VDD}
