v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {off_driver} -200 -300 0 0 0.5 0.5 {}
C {iopin.sym} -200 -240 0 0 {name=p1 lab=G}
C {ipin.sym} -200 -220 0 0 {name=p2 lab=S}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=OFF_N}
C {ipin.sym} -200 -180 0 0 {name=p4 lab=OFF}
C {ipin.sym} -200 -160 0 0 {name=p5 lab=ON}
C {ipin.sym} -200 -140 0 0 {name=p6 lab=PHOLD}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=VDDH}
C {iopin.sym} -200 -100 0 0 {name=p8 lab=VSSH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDH}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PHOLD}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=BP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDH}
T {Hold source, 1:1 with the PHOLD diode of hold_dac} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=C1 model=cap_mim_m3_1 W=coff L=coff MF=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=VDDH}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=BP}
T {C_off: 12 x 12 MIM, sized at ss_cold} 380 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 0 0 0 {name=M2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l7 lab=VDDH}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=OFF}
C {lab_pin.sym} 660 30 0 1 {name=l9 lab=BP}
C {lab_pin.sym} 660 0 0 1 {name=l10 lab=VDDH}
T {Resets C_off while the channel is on} 700 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 0 0 0 {name=M3 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l11 lab=BP}
C {lab_pin.sym} 940 0 0 0 {name=l12 lab=OFF_N}
C {lab_pin.sym} 980 30 0 1 {name=l13 lab=NG}
C {lab_pin.sym} 980 0 0 1 {name=l14 lab=BP}
T {M_off: body at B prime in its own n-well} 1020 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 0 0 0 {name=M4 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l15 lab=NG}
C {lab_pin.sym} 1260 0 0 0 {name=l16 lab=NG}
C {lab_pin.sym} 1300 30 0 1 {name=l17 lab=VSSH}
C {lab_pin.sym} 1300 0 0 1 {name=l18 lab=VSSH}
T {Sink reference diode} 1340 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=M5 W=8 L=2 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l19 lab=G}
C {lab_pin.sym} 1580 0 0 0 {name=l20 lab=NG}
C {lab_pin.sym} 1620 30 0 1 {name=l21 lab=VSSH}
C {lab_pin.sym} 1620 0 0 1 {name=l22 lab=VSSH}
T {Sink 1:4 on G. No cascode: G sits only 0.3 V above VSSH at ss_cold} 1660 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=M6 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l23 lab=NG}
C {lab_pin.sym} -20 200 0 0 {name=l24 lab=ON}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=VSSH}
C {lab_pin.sym} 20 200 0 1 {name=l26 lab=VSSH}
T {Shuts the sink while ON is high} 60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 200 0 0 {name=M7 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 170 0 1 {name=l27 lab=VDDH}
C {lab_pin.sym} 300 200 0 0 {name=l28 lab=S}
C {lab_pin.sym} 340 230 0 1 {name=l29 lab=G}
C {lab_pin.sym} 340 200 0 1 {name=l30 lab=G}
T {Off clamp: follower from VDDH, so V_G = V_S - V_off} 380 150 0 0 0.2 0.2 {}
