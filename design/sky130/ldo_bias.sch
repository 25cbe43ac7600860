v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias cell and start-up} 0 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VREG}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 -360 0 0 {name=p3 lab=VBP}
C {opin.sym} -400 -340 0 0 {name=p4 lab=VBN}
C {opin.sym} -400 -320 0 0 {name=p5 lab=VBNC}
C {opin.sym} -400 -300 0 0 {name=p6 lab=VBPC}
C {opin.sym} -400 -280 0 0 {name=p7 lab=NRDY}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=MB3 L=8 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 -330 20 -350 {lab=VREG}
C {lab_pin.sym} 20 -350 0 1 {name=l8 sig_type=std_logic lab=VREG}
N 20 -270 20 -250 {lab=VBP}
C {lab_pin.sym} 20 -250 0 1 {name=l9 sig_type=std_logic lab=VBP}
N -20 -300 -60 -300 {lab=VBP}
C {lab_pin.sym} -60 -300 0 0 {name=l10 sig_type=std_logic lab=VBP}
N 20 -300 60 -300 {lab=VREG}
C {lab_pin.sym} 60 -300 0 1 {name=l11 sig_type=std_logic lab=VREG}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -300 0 0 {name=MB4 L=8 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 270 -330 270 -350 {lab=VREG}
C {lab_pin.sym} 270 -350 0 1 {name=l12 sig_type=std_logic lab=VREG}
N 270 -270 270 -250 {lab=VBN}
C {lab_pin.sym} 270 -250 0 1 {name=l13 sig_type=std_logic lab=VBN}
N 230 -300 190 -300 {lab=VBP}
C {lab_pin.sym} 190 -300 0 0 {name=l14 sig_type=std_logic lab=VBP}
N 270 -300 310 -300 {lab=VREG}
C {lab_pin.sym} 310 -300 0 1 {name=l15 sig_type=std_logic lab=VREG}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MB2 L=16 W=10.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 -180 20 -200 {lab=VBP}
C {lab_pin.sym} 20 -200 0 1 {name=l16 sig_type=std_logic lab=VBP}
N 20 -120 20 -100 {lab=NR}
C {lab_pin.sym} 20 -100 0 1 {name=l17 sig_type=std_logic lab=NR}
N -20 -150 -60 -150 {lab=VBN}
C {lab_pin.sym} -60 -150 0 0 {name=l18 sig_type=std_logic lab=VBN}
N 20 -150 60 -150 {lab=VSS}
C {lab_pin.sym} 60 -150 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 0 0 0 {name=RB L=41.05 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 0 -30 0 -50 {lab=NR}
C {lab_pin.sym} 0 -50 0 1 {name=l20 sig_type=std_logic lab=NR}
N 0 30 0 50 {lab=VSS}
C {lab_pin.sym} 0 50 0 1 {name=l21 sig_type=std_logic lab=VSS}
N -20 0 -60 0 {lab=VSS}
C {lab_pin.sym} -60 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 -150 0 0 {name=MB1 L=16 W=2.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 270 -180 270 -200 {lab=VBN}
C {lab_pin.sym} 270 -200 0 1 {name=l23 sig_type=std_logic lab=VBN}
N 270 -120 270 -100 {lab=VSS}
C {lab_pin.sym} 270 -100 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 230 -150 190 -150 {lab=VBN}
C {lab_pin.sym} 190 -150 0 0 {name=l25 sig_type=std_logic lab=VBN}
N 270 -150 310 -150 {lab=VSS}
C {lab_pin.sym} 310 -150 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=MB5 L=8 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 520 -330 520 -350 {lab=VREG}
C {lab_pin.sym} 520 -350 0 1 {name=l27 sig_type=std_logic lab=VREG}
N 520 -270 520 -250 {lab=VBNC}
C {lab_pin.sym} 520 -250 0 1 {name=l28 sig_type=std_logic lab=VBNC}
N 480 -300 440 -300 {lab=VBP}
C {lab_pin.sym} 440 -300 0 0 {name=l29 sig_type=std_logic lab=VBP}
N 520 -300 560 -300 {lab=VREG}
C {lab_pin.sym} 560 -300 0 1 {name=l30 sig_type=std_logic lab=VREG}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -150 0 0 {name=MB6 L=1 W=1.31 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
N 520 -180 520 -200 {lab=VBNC}
C {lab_pin.sym} 520 -200 0 1 {name=l31 sig_type=std_logic lab=VBNC}
N 520 -120 520 -100 {lab=NN}
C {lab_pin.sym} 520 -100 0 1 {name=l32 sig_type=std_logic lab=NN}
N 480 -150 440 -150 {lab=VBNC}
C {lab_pin.sym} 440 -150 0 0 {name=l33 sig_type=std_logic lab=VBNC}
N 520 -150 560 -150 {lab=VSS}
C {lab_pin.sym} 560 -150 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 0 0 0 {name=RN L=125.4 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 520 -30 520 -50 {lab=NN}
C {lab_pin.sym} 520 -50 0 1 {name=l35 sig_type=std_logic lab=NN}
N 520 30 520 50 {lab=VSS}
C {lab_pin.sym} 520 50 0 1 {name=l36 sig_type=std_logic lab=VSS}
N 500 0 460 0 {lab=VSS}
C {lab_pin.sym} 460 0 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 770 -350 0 0 {name=RP L=184.15 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 770 -380 770 -400 {lab=VREG}
C {lab_pin.sym} 770 -400 0 1 {name=l38 sig_type=std_logic lab=VREG}
N 770 -320 770 -300 {lab=NP}
C {lab_pin.sym} 770 -300 0 1 {name=l39 sig_type=std_logic lab=NP}
N 750 -350 710 -350 {lab=VSS}
C {lab_pin.sym} 710 -350 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -230 0 0 {name=MB8 L=1 W=1.535 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 770 -260 770 -280 {lab=NP}
C {lab_pin.sym} 770 -280 0 1 {name=l41 sig_type=std_logic lab=NP}
N 770 -200 770 -180 {lab=VBPC}
C {lab_pin.sym} 770 -180 0 1 {name=l42 sig_type=std_logic lab=VBPC}
N 730 -230 690 -230 {lab=VBPC}
C {lab_pin.sym} 690 -230 0 0 {name=l43 sig_type=std_logic lab=VBPC}
N 770 -230 810 -230 {lab=VREG}
C {lab_pin.sym} 810 -230 0 1 {name=l44 sig_type=std_logic lab=VREG}
C {sky130_fd_pr/nfet_01v8.sym} 750 -80 0 0 {name=MB7 L=16 W=2.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 770 -110 770 -130 {lab=VBPC}
C {lab_pin.sym} 770 -130 0 1 {name=l45 sig_type=std_logic lab=VBPC}
N 770 -50 770 -30 {lab=VSS}
C {lab_pin.sym} 770 -30 0 1 {name=l46 sig_type=std_logic lab=VSS}
N 730 -80 690 -80 {lab=VBN}
C {lab_pin.sym} 690 -80 0 0 {name=l47 sig_type=std_logic lab=VBN}
N 770 -80 810 -80 {lab=VSS}
C {lab_pin.sym} 810 -80 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {Start-up} 950 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -300 0 0 {name=MS3 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 1020 -330 1020 -350 {lab=VREG}
C {lab_pin.sym} 1020 -350 0 1 {name=l49 sig_type=std_logic lab=VREG}
N 1020 -270 1020 -250 {lab=NRDY}
C {lab_pin.sym} 1020 -250 0 1 {name=l50 sig_type=std_logic lab=NRDY}
N 980 -300 940 -300 {lab=VSS}
C {lab_pin.sym} 940 -300 0 0 {name=l51 sig_type=std_logic lab=VSS}
N 1020 -300 1060 -300 {lab=VREG}
C {lab_pin.sym} 1060 -300 0 1 {name=l52 sig_type=std_logic lab=VREG}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=MS2 L=4.8 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1020 -180 1020 -200 {lab=NRDY}
C {lab_pin.sym} 1020 -200 0 1 {name=l53 sig_type=std_logic lab=NRDY}
N 1020 -120 1020 -100 {lab=VSS}
C {lab_pin.sym} 1020 -100 0 1 {name=l54 sig_type=std_logic lab=VSS}
N 980 -150 940 -150 {lab=VBN}
C {lab_pin.sym} 940 -150 0 0 {name=l55 sig_type=std_logic lab=VBN}
N 1020 -150 1060 -150 {lab=VSS}
C {lab_pin.sym} 1060 -150 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -150 0 0 {name=MS1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1270 -180 1270 -200 {lab=VBP}
C {lab_pin.sym} 1270 -200 0 1 {name=l57 sig_type=std_logic lab=VBP}
N 1270 -120 1270 -100 {lab=VSS}
C {lab_pin.sym} 1270 -100 0 1 {name=l58 sig_type=std_logic lab=VSS}
N 1230 -150 1190 -150 {lab=NRDY}
C {lab_pin.sym} 1190 -150 0 0 {name=l59 sig_type=std_logic lab=NRDY}
N 1270 -150 1310 -150 {lab=VSS}
C {lab_pin.sym} 1310 -150 0 1 {name=l60 sig_type=std_logic lab=VSS}
