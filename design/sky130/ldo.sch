v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Low-dropout regulator} 0 -600 0 0 0.4 0.4 {}
C {iopin.sym} -500 -500 0 0 {name=p1 lab=VIN}
C {iopin.sym} -500 -480 0 0 {name=p2 lab=VOUT}
C {iopin.sym} -500 -460 0 0 {name=p3 lab=VSENSE}
C {iopin.sym} -500 -440 0 0 {name=p4 lab=VREF}
C {iopin.sym} -500 -420 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 -400 0 0 {name=M00 L=0.5 W=8750 nf=350 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
N 20 -430 20 -450 {lab=VIN}
C {lab_pin.sym} 20 -450 0 1 {name=l6 sig_type=std_logic lab=VIN}
N 20 -370 20 -350 {lab=VREG}
C {lab_pin.sym} 20 -350 0 1 {name=l7 sig_type=std_logic lab=VREG}
N -20 -400 -60 -400 {lab=VIN}
C {lab_pin.sym} -60 -400 0 0 {name=l8 sig_type=std_logic lab=VIN}
N 20 -400 60 -400 {lab=VSS}
C {lab_pin.sym} 60 -400 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MP L=0.5 W=7634.7 nf=306 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
N 20 -230 20 -250 {lab=VREG}
C {lab_pin.sym} 20 -250 0 1 {name=l10 sig_type=std_logic lab=VREG}
N 20 -170 20 -150 {lab=VOUT}
C {lab_pin.sym} 20 -150 0 1 {name=l11 sig_type=std_logic lab=VOUT}
N -20 -200 -60 -200 {lab=VG}
C {lab_pin.sym} -60 -200 0 0 {name=l12 sig_type=std_logic lab=VG}
N 20 -200 60 -200 {lab=VREG}
C {lab_pin.sym} 60 -200 0 1 {name=l13 sig_type=std_logic lab=VREG}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 -350 0 0 {name=R1A L=542.35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 300 -380 300 -400 {lab=VSENSE}
C {lab_pin.sym} 300 -400 0 1 {name=l14 sig_type=std_logic lab=VSENSE}
N 300 -320 300 -300 {lab=VFB}
C {lab_pin.sym} 300 -300 0 1 {name=l15 sig_type=std_logic lab=VFB}
N 280 -350 240 -350 {lab=VSS}
C {lab_pin.sym} 240 -350 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 450 -350 0 0 {name=R1B L=542.35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 450 -380 450 -400 {lab=VSENSE}
C {lab_pin.sym} 450 -400 0 1 {name=l17 sig_type=std_logic lab=VSENSE}
N 450 -320 450 -300 {lab=VFB}
C {lab_pin.sym} 450 -300 0 1 {name=l18 sig_type=std_logic lab=VFB}
N 430 -350 390 -350 {lab=VSS}
C {lab_pin.sym} 390 -350 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 -150 0 0 {name=R2A L=542.35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 300 -180 300 -200 {lab=VFB}
C {lab_pin.sym} 300 -200 0 1 {name=l20 sig_type=std_logic lab=VFB}
N 300 -120 300 -100 {lab=VSS}
C {lab_pin.sym} 300 -100 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 280 -150 240 -150 {lab=VSS}
C {lab_pin.sym} 240 -150 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 450 -150 0 0 {name=R2B L=542.35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 450 -180 450 -200 {lab=VFB}
C {lab_pin.sym} 450 -200 0 1 {name=l23 sig_type=std_logic lab=VFB}
N 450 -120 450 -100 {lab=VSS}
C {lab_pin.sym} 450 -100 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 430 -150 390 -150 {lab=VSS}
C {lab_pin.sym} 390 -150 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1300 -350 0 0 {name=R1C L=542.35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 1300 -380 1300 -400 {lab=VSENSE}
C {lab_pin.sym} 1300 -400 0 1 {name=l940 sig_type=std_logic lab=VSENSE}
N 1300 -320 1300 -300 {lab=VFB}
C {lab_pin.sym} 1300 -300 0 1 {name=l941 sig_type=std_logic lab=VFB}
N 1280 -350 1240 -350 {lab=VSS}
C {lab_pin.sym} 1240 -350 0 0 {name=l942 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1450 -350 0 0 {name=R1D L=542.35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 1450 -380 1450 -400 {lab=VSENSE}
C {lab_pin.sym} 1450 -400 0 1 {name=l943 sig_type=std_logic lab=VSENSE}
N 1450 -320 1450 -300 {lab=VFB}
C {lab_pin.sym} 1450 -300 0 1 {name=l944 sig_type=std_logic lab=VFB}
N 1430 -350 1390 -350 {lab=VSS}
C {lab_pin.sym} 1390 -350 0 0 {name=l945 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1300 -150 0 0 {name=R2C L=542.35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 1300 -180 1300 -200 {lab=VFB}
C {lab_pin.sym} 1300 -200 0 1 {name=l946 sig_type=std_logic lab=VFB}
N 1300 -120 1300 -100 {lab=VSS}
C {lab_pin.sym} 1300 -100 0 1 {name=l947 sig_type=std_logic lab=VSS}
N 1280 -150 1240 -150 {lab=VSS}
C {lab_pin.sym} 1240 -150 0 0 {name=l948 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1450 -150 0 0 {name=R2D L=542.35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
N 1450 -180 1450 -200 {lab=VFB}
C {lab_pin.sym} 1450 -200 0 1 {name=l949 sig_type=std_logic lab=VFB}
N 1450 -120 1450 -100 {lab=VSS}
C {lab_pin.sym} 1450 -100 0 1 {name=l950 sig_type=std_logic lab=VSS}
N 1430 -150 1390 -150 {lab=VSS}
C {lab_pin.sym} 1390 -150 0 0 {name=l951 sig_type=std_logic lab=VSS}
C {ldo_amp.sym} -100 100 0 0 {name=xamp}
N -160 100 -200 100 {lab=VREG}
C {lab_pin.sym} -200 100 0 0 {name=l31 sig_type=std_logic lab=VREG}
N -160 120 -200 120 {lab=VSS}
C {lab_pin.sym} -200 120 0 0 {name=l32 sig_type=std_logic lab=VSS}
N -160 140 -200 140 {lab=VREF}
C {lab_pin.sym} -200 140 0 0 {name=l33 sig_type=std_logic lab=VREF}
N -160 160 -200 160 {lab=VFB}
C {lab_pin.sym} -200 160 0 0 {name=l34 sig_type=std_logic lab=VFB}
N -160 180 -200 180 {lab=VG}
C {lab_pin.sym} -200 180 0 0 {name=l35 sig_type=std_logic lab=VG}
N -160 200 -200 200 {lab=VBP}
C {lab_pin.sym} -200 200 0 0 {name=l36 sig_type=std_logic lab=VBP}
N -160 220 -200 220 {lab=VBN}
C {lab_pin.sym} -200 220 0 0 {name=l37 sig_type=std_logic lab=VBN}
N -160 240 -200 240 {lab=VBNC}
C {lab_pin.sym} -200 240 0 0 {name=l38 sig_type=std_logic lab=VBNC}
N -160 260 -200 260 {lab=VBPC}
C {lab_pin.sym} -200 260 0 0 {name=l39 sig_type=std_logic lab=VBPC}
C {ldo_bias.sym} 300 100 0 0 {name=xbias}
N 240 100 200 100 {lab=VREG}
C {lab_pin.sym} 200 100 0 0 {name=l40 sig_type=std_logic lab=VREG}
N 240 120 200 120 {lab=VSS}
C {lab_pin.sym} 200 120 0 0 {name=l41 sig_type=std_logic lab=VSS}
N 240 140 200 140 {lab=VBP}
C {lab_pin.sym} 200 140 0 0 {name=l42 sig_type=std_logic lab=VBP}
N 240 160 200 160 {lab=VBN}
C {lab_pin.sym} 200 160 0 0 {name=l43 sig_type=std_logic lab=VBN}
N 240 180 200 180 {lab=VBNC}
C {lab_pin.sym} 200 180 0 0 {name=l44 sig_type=std_logic lab=VBNC}
N 240 200 200 200 {lab=VBPC}
C {lab_pin.sym} 200 200 0 0 {name=l45 sig_type=std_logic lab=VBPC}
N 240 220 200 220 {lab=NRDY}
C {lab_pin.sym} 200 220 0 0 {name=l46 sig_type=std_logic lab=NRDY}
C {ldo_hold.sym} 700 100 0 0 {name=xhold}
N 640 100 600 100 {lab=VREG}
C {lab_pin.sym} 600 100 0 0 {name=l47 sig_type=std_logic lab=VREG}
N 640 120 600 120 {lab=VSS}
C {lab_pin.sym} 600 120 0 0 {name=l48 sig_type=std_logic lab=VSS}
N 640 140 600 140 {lab=NRDY}
C {lab_pin.sym} 600 140 0 0 {name=l49 sig_type=std_logic lab=NRDY}
N 640 160 600 160 {lab=VG}
C {lab_pin.sym} 600 160 0 0 {name=l50 sig_type=std_logic lab=VG}
N 640 180 600 180 {lab=VBPC}
C {lab_pin.sym} 600 180 0 0 {name=l51 sig_type=std_logic lab=VBPC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 -350 0 0 {name=CF model=cap_mim_m3_1 W=10.8 L=10.8 MF=6 spiceprefix=X}
N 550 -380 550 -400 {lab=VFB}
C {lab_pin.sym} 550 -400 0 1 {name=l904 sig_type=std_logic lab=VFB}
N 550 -320 550 -300 {lab=VSENSE}
C {lab_pin.sym} 550 -300 0 1 {name=l905 sig_type=std_logic lab=VSENSE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -350 0 0 {name=CCN model=cap_mim_m3_1 W=10.8 L=10.8 MF=6 spiceprefix=X}
N 700 -380 700 -400 {lab=FB}
C {lab_pin.sym} 700 -400 0 1 {name=l201 sig_type=std_logic lab=FB}
N 700 -320 700 -300 {lab=VOUT}
C {lab_pin.sym} 700 -300 0 1 {name=l202 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 -350 0 0 {name=CCP model=cap_mim_m3_1 W=10.8 L=10.8 MF=6 spiceprefix=X}
N 850 -380 850 -400 {lab=PB}
C {lab_pin.sym} 850 -400 0 1 {name=l203 sig_type=std_logic lab=PB}
N 850 -320 850 -300 {lab=VOUT}
C {lab_pin.sym} 850 -300 0 1 {name=l204 sig_type=std_logic lab=VOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -350 0 0 {name=CR model=cap_mim_m3_1 W=10.8 L=10.8 MF=20 spiceprefix=X}
N 1000 -380 1000 -400 {lab=BX}
C {lab_pin.sym} 1000 -400 0 1 {name=l205 sig_type=std_logic lab=BX}
N 1000 -320 1000 -300 {lab=VOUT}
C {lab_pin.sym} 1000 -300 0 1 {name=l206 sig_type=std_logic lab=VOUT}
N -160 280 -200 280 {lab=FB}
C {lab_pin.sym} -200 280 0 0 {name=l207 sig_type=std_logic lab=FB}
N -160 300 -200 300 {lab=PB}
C {lab_pin.sym} -200 300 0 0 {name=l208 sig_type=std_logic lab=PB}
C {ldo_boost.sym} 1100 100 0 0 {name=xboost}
N 1040 100 1000 100 {lab=VREG}
C {lab_pin.sym} 1000 100 0 0 {name=l209 sig_type=std_logic lab=VREG}
N 1040 120 1000 120 {lab=VSS}
C {lab_pin.sym} 1000 120 0 0 {name=l210 sig_type=std_logic lab=VSS}
N 1040 140 1000 140 {lab=VBP}
C {lab_pin.sym} 1000 140 0 0 {name=l211 sig_type=std_logic lab=VBP}
N 1040 160 1000 160 {lab=BX}
C {lab_pin.sym} 1000 160 0 0 {name=l213 sig_type=std_logic lab=BX}
N 1040 180 1000 180 {lab=VG}
C {lab_pin.sym} 1000 180 0 0 {name=l214 sig_type=std_logic lab=VG}
N 1040 200 1000 200 {lab=VOUT}
C {lab_pin.sym} 1000 200 0 0 {name=l215 sig_type=std_logic lab=VOUT}
N 1040 220 1000 220 {lab=LK}
C {lab_pin.sym} 1000 220 0 0 {name=l216 sig_type=std_logic lab=LK}
C {ldo_dip.sym} 1100 400 0 0 {name=xdip}
N 1040 400 1000 400 {lab=VREG}
C {lab_pin.sym} 1000 400 0 0 {name=l217 sig_type=std_logic lab=VREG}
N 1040 420 1000 420 {lab=VSS}
C {lab_pin.sym} 1000 420 0 0 {name=l218 sig_type=std_logic lab=VSS}
N 1040 440 1000 440 {lab=VBP}
C {lab_pin.sym} 1000 440 0 0 {name=l219 sig_type=std_logic lab=VBP}
N 1040 460 1000 460 {lab=VBN}
C {lab_pin.sym} 1000 460 0 0 {name=l220 sig_type=std_logic lab=VBN}
N 1040 480 1000 480 {lab=BD}
C {lab_pin.sym} 1000 480 0 0 {name=l221 sig_type=std_logic lab=BD}
N 1040 500 1000 500 {lab=BX}
C {lab_pin.sym} 1000 500 0 0 {name=l222 sig_type=std_logic lab=BX}
N 1040 520 1000 520 {lab=LK}
C {lab_pin.sym} 1000 520 0 0 {name=l223 sig_type=std_logic lab=LK}
N 1040 540 1000 540 {lab=VG}
C {lab_pin.sym} 1000 540 0 0 {name=l224 sig_type=std_logic lab=VG}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 -350 0 0 {name=CD model=cap_mim_m3_1 W=10.8 L=10.8 MF=30 spiceprefix=X}
N 1150 -380 1150 -400 {lab=BD}
C {lab_pin.sym} 1150 -400 0 1 {name=l225 sig_type=std_logic lab=BD}
N 1150 -320 1150 -300 {lab=VOUT}
C {lab_pin.sym} 1150 -300 0 1 {name=l226 sig_type=std_logic lab=VOUT}
