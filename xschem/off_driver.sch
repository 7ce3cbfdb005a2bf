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
C {ipin.sym} -200 -120 0 0 {name=p7 lab=ON_N}
C {iopin.sym} -200 -100 0 0 {name=p8 lab=VDDH}
C {iopin.sym} -200 -80 0 0 {name=p9 lab=VSSH}
C {iopin.sym} -200 -60 0 0 {name=p10 lab=GND}
T {Hold source at a quarter of PHOLD, which sets the idle sink of an off channel} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=0.5 L=8 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_M1_t lab=VDDH}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_g lab=PHOLD}
C {lab_pin.sym} 20 30 0 1 {name=l_M1_bt lab=BP}
C {lab_pin.sym} 20 0 0 1 {name=l_M1_b lab=VDDH}
T {C_off: 12 x 12 MIM, ends the off boost before the next channel turns on} 360 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=C1 model=cap_mim_m3_1 W=coff L=coff MF=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l_C1_t lab=VDDH}
C {lab_pin.sym} 320 30 0 0 {name=l_C1_b lab=BP}
T {Resets C_off while the channel is on} 680 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 0 0 0 {name=M2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l_M2_t lab=VDDH}
C {lab_pin.sym} 620 0 0 0 {name=l_M2_g lab=OFF}
C {lab_pin.sym} 660 30 0 1 {name=l_M2_bt lab=BP}
C {lab_pin.sym} 660 0 0 1 {name=l_M2_b lab=VDDH}
T {M_off: weak, so G falls slowly enough for the tap to follow} 1000 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 0 0 0 {name=M3 W=0.5 L=2 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l_M3_t lab=BP}
C {lab_pin.sym} 940 0 0 0 {name=l_M3_g lab=OFF_N}
C {lab_pin.sym} 980 30 0 1 {name=l_M3_bt lab=NG}
C {lab_pin.sym} 980 0 0 1 {name=l_M3_b lab=BP}
T {Sink reference diode} 1320 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 0 0 0 {name=M4 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l_M4_t lab=NG}
C {lab_pin.sym} 1260 0 0 0 {name=l_M4_g lab=NG}
C {lab_pin.sym} 1300 30 0 1 {name=l_M4_bt lab=VSSH}
C {lab_pin.sym} 1300 0 0 1 {name=l_M4_b lab=VSSH}
T {Sink, 1:4} 1640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=M5 W=8 L=2 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l_M5_t lab=G}
C {lab_pin.sym} 1580 0 0 0 {name=l_M5_g lab=NG}
C {lab_pin.sym} 1620 30 0 1 {name=l_M5_bt lab=VSSH}
C {lab_pin.sym} 1620 0 0 1 {name=l_M5_b lab=VSSH}
T {Shuts the sink while the channel is on} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=M6 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l_M6_t lab=NG}
C {lab_pin.sym} -20 200 0 0 {name=l_M6_g lab=ON}
C {lab_pin.sym} 20 230 0 1 {name=l_M6_bt lab=VSSH}
C {lab_pin.sym} 20 200 0 1 {name=l_M6_b lab=VSSH}
T {Divides the gate edges of M3 and M6, and the fall of G through M5, on NG} 360 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 200 0 0 {name=C2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l_C2_t lab=NG}
C {lab_pin.sym} 320 230 0 0 {name=l_C2_b lab=VSSH}
T {Off follower: a diode from S that holds G at S - V_off; body on VSSH for a deeper V_off at ff_hot, drain on S so that no current comes from VDDH} 680 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 200 0 0 {name=M7 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 170 0 1 {name=l_M7_t lab=S}
C {lab_pin.sym} 620 200 0 0 {name=l_M7_g lab=S}
C {lab_pin.sym} 660 230 0 1 {name=l_M7_bt lab=G}
C {lab_pin.sym} 660 200 0 1 {name=l_M7_b lab=VSSH}
T {Keeper switch: sinks the gate's leakage while off, with no hold current} 1000 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 200 0 0 {name=M8 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l_M8_t lab=G}
C {lab_pin.sym} 940 200 0 0 {name=l_M8_g lab=ON_N}
C {lab_pin.sym} 980 230 0 1 {name=l_M8_bt lab=K1}
C {lab_pin.sym} 980 200 0 1 {name=l_M8_b lab=VSSH}
T {Keeper: sixteen long devices in series, to keep its current small at ff_hot} 1320 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 200 0 0 {name=M9 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 1 {name=l_M9_t lab=K1}
C {lab_pin.sym} 1260 200 0 0 {name=l_M9_g lab=GND}
C {lab_pin.sym} 1300 230 0 1 {name=l_M9_bt lab=K2}
C {lab_pin.sym} 1300 200 0 1 {name=l_M9_b lab=VSSH}
T {Keeper} 1640 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 200 0 0 {name=M10 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l_M10_t lab=K2}
C {lab_pin.sym} 1580 200 0 0 {name=l_M10_g lab=GND}
C {lab_pin.sym} 1620 230 0 1 {name=l_M10_bt lab=K3}
C {lab_pin.sym} 1620 200 0 1 {name=l_M10_b lab=VSSH}
T {Keeper} 40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=M11 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l_M11_t lab=K3}
C {lab_pin.sym} -20 400 0 0 {name=l_M11_g lab=GND}
C {lab_pin.sym} 20 430 0 1 {name=l_M11_bt lab=K4}
C {lab_pin.sym} 20 400 0 1 {name=l_M11_b lab=VSSH}
T {Keeper} 360 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 400 0 0 {name=M12 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 370 0 1 {name=l_M12_t lab=K4}
C {lab_pin.sym} 300 400 0 0 {name=l_M12_g lab=GND}
C {lab_pin.sym} 340 430 0 1 {name=l_M12_bt lab=K5}
C {lab_pin.sym} 340 400 0 1 {name=l_M12_b lab=VSSH}
T {Keeper} 680 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 400 0 0 {name=M13 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 370 0 1 {name=l_M13_t lab=K5}
C {lab_pin.sym} 620 400 0 0 {name=l_M13_g lab=GND}
C {lab_pin.sym} 660 430 0 1 {name=l_M13_bt lab=K6}
C {lab_pin.sym} 660 400 0 1 {name=l_M13_b lab=VSSH}
T {Keeper} 1000 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 400 0 0 {name=M14 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l_M14_t lab=K6}
C {lab_pin.sym} 940 400 0 0 {name=l_M14_g lab=GND}
C {lab_pin.sym} 980 430 0 1 {name=l_M14_bt lab=K7}
C {lab_pin.sym} 980 400 0 1 {name=l_M14_b lab=VSSH}
T {Keeper} 1320 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 400 0 0 {name=M15 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=l_M15_t lab=K7}
C {lab_pin.sym} 1260 400 0 0 {name=l_M15_g lab=GND}
C {lab_pin.sym} 1300 430 0 1 {name=l_M15_bt lab=K8}
C {lab_pin.sym} 1300 400 0 1 {name=l_M15_b lab=VSSH}
T {Keeper} 1640 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 400 0 0 {name=M16 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l_M16_t lab=K8}
C {lab_pin.sym} 1580 400 0 0 {name=l_M16_g lab=GND}
C {lab_pin.sym} 1620 430 0 1 {name=l_M16_bt lab=K9}
C {lab_pin.sym} 1620 400 0 1 {name=l_M16_b lab=VSSH}
T {Keeper} 40 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=M17 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l_M17_t lab=K9}
C {lab_pin.sym} -20 600 0 0 {name=l_M17_g lab=GND}
C {lab_pin.sym} 20 630 0 1 {name=l_M17_bt lab=K10}
C {lab_pin.sym} 20 600 0 1 {name=l_M17_b lab=VSSH}
T {Keeper} 360 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 600 0 0 {name=M18 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 570 0 1 {name=l_M18_t lab=K10}
C {lab_pin.sym} 300 600 0 0 {name=l_M18_g lab=GND}
C {lab_pin.sym} 340 630 0 1 {name=l_M18_bt lab=K11}
C {lab_pin.sym} 340 600 0 1 {name=l_M18_b lab=VSSH}
T {Keeper} 680 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 600 0 0 {name=M19 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 570 0 1 {name=l_M19_t lab=K11}
C {lab_pin.sym} 620 600 0 0 {name=l_M19_g lab=GND}
C {lab_pin.sym} 660 630 0 1 {name=l_M19_bt lab=K12}
C {lab_pin.sym} 660 600 0 1 {name=l_M19_b lab=VSSH}
T {Keeper} 1000 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 600 0 0 {name=M20 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 570 0 1 {name=l_M20_t lab=K12}
C {lab_pin.sym} 940 600 0 0 {name=l_M20_g lab=GND}
C {lab_pin.sym} 980 630 0 1 {name=l_M20_bt lab=K13}
C {lab_pin.sym} 980 600 0 1 {name=l_M20_b lab=VSSH}
T {Keeper} 1320 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 600 0 0 {name=M21 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 570 0 1 {name=l_M21_t lab=K13}
C {lab_pin.sym} 1260 600 0 0 {name=l_M21_g lab=GND}
C {lab_pin.sym} 1300 630 0 1 {name=l_M21_bt lab=K14}
C {lab_pin.sym} 1300 600 0 1 {name=l_M21_b lab=VSSH}
T {Keeper} 1640 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 600 0 0 {name=M22 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l_M22_t lab=K14}
C {lab_pin.sym} 1580 600 0 0 {name=l_M22_g lab=GND}
C {lab_pin.sym} 1620 630 0 1 {name=l_M22_bt lab=K15}
C {lab_pin.sym} 1620 600 0 1 {name=l_M22_b lab=VSSH}
T {Keeper} 40 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=M23 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l_M23_t lab=K15}
C {lab_pin.sym} -20 800 0 0 {name=l_M23_g lab=GND}
C {lab_pin.sym} 20 830 0 1 {name=l_M23_bt lab=K16}
C {lab_pin.sym} 20 800 0 1 {name=l_M23_b lab=VSSH}
T {Keeper} 360 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 800 0 0 {name=M24 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 770 0 1 {name=l_M24_t lab=K16}
C {lab_pin.sym} 300 800 0 0 {name=l_M24_g lab=GND}
C {lab_pin.sym} 340 830 0 1 {name=l_M24_bt lab=VSSH}
C {lab_pin.sym} 340 800 0 1 {name=l_M24_b lab=VSSH}
