v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Release booster and release load} 0 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VREG}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=VBP}
C {iopin.sym} -400 -340 0 0 {name=p5 lab=BX}
C {iopin.sym} -400 -320 0 0 {name=p6 lab=VG}
C {iopin.sym} -400 -300 0 0 {name=p7 lab=VOUT}
C {opin.sym} -400 -280 0 0 {name=p8 lab=LK}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MI L=8 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 -330 20 -350 {lab=VREG}
C {lab_pin.sym} 20 -350 0 1 {name=l101 sig_type=std_logic lab=VREG}
N 20 -270 20 -250 {lab=BX}
C {lab_pin.sym} 20 -250 0 1 {name=l102 sig_type=std_logic lab=BX}
N -20 -300 -60 -300 {lab=VBP}
C {lab_pin.sym} -60 -300 0 0 {name=l103 sig_type=std_logic lab=VBP}
N 20 -300 60 -300 {lab=VREG}
C {lab_pin.sym} 60 -300 0 1 {name=l104 sig_type=std_logic lab=VREG}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MX L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -130 20 -150 {lab=BX}
C {lab_pin.sym} 20 -150 0 1 {name=l105 sig_type=std_logic lab=BX}
N 20 -70 20 -50 {lab=VSS}
C {lab_pin.sym} 20 -50 0 1 {name=l106 sig_type=std_logic lab=VSS}
N -20 -100 -60 -100 {lab=BX}
C {lab_pin.sym} -60 -100 0 0 {name=l107 sig_type=std_logic lab=BX}
N 20 -100 60 -100 {lab=VSS}
C {lab_pin.sym} 60 -100 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MY L=1 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 -130 320 -150 {lab=BZ}
C {lab_pin.sym} 320 -150 0 1 {name=l109 sig_type=std_logic lab=BZ}
N 320 -70 320 -50 {lab=VSS}
C {lab_pin.sym} 320 -50 0 1 {name=l110 sig_type=std_logic lab=VSS}
N 280 -100 240 -100 {lab=BX}
C {lab_pin.sym} 240 -100 0 0 {name=l111 sig_type=std_logic lab=BX}
N 320 -100 360 -100 {lab=VSS}
C {lab_pin.sym} 360 -100 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=MU L=8 W=6.4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 320 -330 320 -350 {lab=VREG}
C {lab_pin.sym} 320 -350 0 1 {name=l113 sig_type=std_logic lab=VREG}
N 320 -270 320 -250 {lab=BZ}
C {lab_pin.sym} 320 -250 0 1 {name=l114 sig_type=std_logic lab=BZ}
N 280 -300 240 -300 {lab=VBP}
C {lab_pin.sym} 240 -300 0 0 {name=l115 sig_type=std_logic lab=VBP}
N 320 -300 360 -300 {lab=VREG}
C {lab_pin.sym} 360 -300 0 1 {name=l116 sig_type=std_logic lab=VREG}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MZ L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 620 -330 620 -350 {lab=VREG}
C {lab_pin.sym} 620 -350 0 1 {name=l117 sig_type=std_logic lab=VREG}
N 620 -270 620 -250 {lab=BZ}
C {lab_pin.sym} 620 -250 0 1 {name=l118 sig_type=std_logic lab=BZ}
N 580 -300 540 -300 {lab=BZ}
C {lab_pin.sym} 540 -300 0 0 {name=l119 sig_type=std_logic lab=BZ}
N 620 -300 660 -300 {lab=VREG}
C {lab_pin.sym} 660 -300 0 1 {name=l120 sig_type=std_logic lab=VREG}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MW L=0.5 W=120 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 920 -330 920 -350 {lab=VREG}
C {lab_pin.sym} 920 -350 0 1 {name=l121 sig_type=std_logic lab=VREG}
N 920 -270 920 -250 {lab=VG}
C {lab_pin.sym} 920 -250 0 1 {name=l122 sig_type=std_logic lab=VG}
N 880 -300 840 -300 {lab=BZ}
C {lab_pin.sym} 840 -300 0 0 {name=l123 sig_type=std_logic lab=BZ}
N 920 -300 960 -300 {lab=VREG}
C {lab_pin.sym} 960 -300 0 1 {name=l124 sig_type=std_logic lab=VREG}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MV L=1 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 -130 620 -150 {lab=VOUT}
C {lab_pin.sym} 620 -150 0 1 {name=l129 sig_type=std_logic lab=VOUT}
N 620 -70 620 -50 {lab=VSS}
C {lab_pin.sym} 620 -50 0 1 {name=l130 sig_type=std_logic lab=VSS}
N 580 -100 540 -100 {lab=BX}
C {lab_pin.sym} 540 -100 0 0 {name=l131 sig_type=std_logic lab=BX}
N 620 -100 660 -100 {lab=VSS}
C {lab_pin.sym} 660 -100 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=MLK L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 920 -130 920 -150 {lab=VREG}
C {lab_pin.sym} 920 -150 0 1 {name=l140 sig_type=std_logic lab=VREG}
N 920 -70 920 -50 {lab=LK}
C {lab_pin.sym} 920 -50 0 1 {name=l141 sig_type=std_logic lab=LK}
N 880 -100 840 -100 {lab=BZ}
C {lab_pin.sym} 840 -100 0 0 {name=l142 sig_type=std_logic lab=BZ}
N 920 -100 960 -100 {lab=VREG}
C {lab_pin.sym} 960 -100 0 1 {name=l143 sig_type=std_logic lab=VREG}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MVL L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1220 -130 1220 -150 {lab=VOUT}
C {lab_pin.sym} 1220 -150 0 1 {name=l144 sig_type=std_logic lab=VOUT}
N 1220 -70 1220 -50 {lab=VSS}
C {lab_pin.sym} 1220 -50 0 1 {name=l145 sig_type=std_logic lab=VSS}
N 1180 -100 1140 -100 {lab=LK}
C {lab_pin.sym} 1140 -100 0 0 {name=l146 sig_type=std_logic lab=LK}
N 1220 -100 1260 -100 {lab=VSS}
C {lab_pin.sym} 1260 -100 0 1 {name=l147 sig_type=std_logic lab=VSS}
