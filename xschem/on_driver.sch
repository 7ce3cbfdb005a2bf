v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {on_driver} -200 -300 0 0 0.5 0.5 {}
C {iopin.sym} -200 -240 0 0 {name=p1 lab=G}
C {ipin.sym} -200 -220 0 0 {name=p2 lab=S}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=ON}
C {ipin.sym} -200 -180 0 0 {name=p4 lab=ON_N}
C {ipin.sym} -200 -160 0 0 {name=p5 lab=OFF_N}
C {ipin.sym} -200 -140 0 0 {name=p6 lab=SH}
C {ipin.sym} -200 -120 0 0 {name=p7 lab=NHOLD}
C {iopin.sym} -200 -100 0 0 {name=p8 lab=VDDH}
C {iopin.sym} -200 -80 0 0 {name=p9 lab=VSSH}
C {iopin.sym} -200 -60 0 0 {name=p10 lab=GND}
T {Reference diode, carries the PG half of I_hold} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_M1_t lab=VDDH}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_g lab=PG}
C {lab_pin.sym} 20 30 0 1 {name=l_M1_bt lab=PG}
C {lab_pin.sym} 20 0 0 1 {name=l_M1_b lab=VDDH}
T {M_on, body at B in its own well; L 4 stretches the boost over the rise of S with 4 V in} 360 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 0 0 0 {name=M4 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l_M4_t lab=PG}
C {lab_pin.sym} 300 0 0 0 {name=l_M4_g lab=ON}
C {lab_pin.sym} 340 30 0 1 {name=l_M4_bt lab=B}
C {lab_pin.sym} 340 0 0 1 {name=l_M4_b lab=B}
T {Equal to M_on: the cascode bias takes the other half of I_hold} 680 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 0 0 0 {name=M4X W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l_M4X_t lab=PC}
C {lab_pin.sym} 620 0 0 0 {name=l_M4X_g lab=ON}
C {lab_pin.sym} 660 30 0 1 {name=l_M4X_bt lab=B}
C {lab_pin.sym} 660 0 0 1 {name=l_M4X_b lab=B}
T {Resets C_on while the channel is off} 1000 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 0 0 0 {name=M5 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l_M5_t lab=B}
C {lab_pin.sym} 940 0 0 0 {name=l_M5_g lab=ON_N}
C {lab_pin.sym} 980 30 0 1 {name=l_M5_bt lab=VSSH}
C {lab_pin.sym} 980 0 0 1 {name=l_M5_b lab=VSSH}
T {Hold sink, 1:1 with the NHOLD diode of hold_dac} 1320 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 0 0 0 {name=M6 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l_M6_t lab=B}
C {lab_pin.sym} 1260 0 0 0 {name=l_M6_g lab=NHOLD}
C {lab_pin.sym} 1300 30 0 1 {name=l_M6_bt lab=VSSH}
C {lab_pin.sym} 1300 0 0 1 {name=l_M6_b lab=VSSH}
T {C_on: 14 x 14 MIM, enough charge to lift the clamp strings' wells with S on a 4 V step} 1640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C1 model=cap_mim_m3_1 W=con L=con MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l_C1_t lab=B}
C {lab_pin.sym} 1600 30 0 0 {name=l_C1_b lab=VSSH}
T {Shuts the mirror while OFF_N is low} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=M3 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l_M3_t lab=VDDH}
C {lab_pin.sym} -20 200 0 0 {name=l_M3_g lab=OFF_N}
C {lab_pin.sym} 20 230 0 1 {name=l_M3_bt lab=PG}
C {lab_pin.sym} 20 200 0 1 {name=l_M3_b lab=VDDH}
T {Mirror 1:8 of the PG half, so G gets 4 I_hold} 360 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 200 0 0 {name=M2 W=16 L=2 nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 170 0 1 {name=l_M2_t lab=VDDH}
C {lab_pin.sym} 300 200 0 0 {name=l_M2_g lab=PG}
C {lab_pin.sym} 340 230 0 1 {name=l_M2_bt lab=X2}
C {lab_pin.sym} 340 200 0 1 {name=l_M2_b lab=VDDH}
T {Cascode: holds the hold current flat from 0 to 4 V in} 680 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 200 0 0 {name=M2C W=16 L=1 nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 170 0 1 {name=l_M2C_t lab=X2}
C {lab_pin.sym} 620 200 0 0 {name=l_M2C_g lab=PC}
C {lab_pin.sym} 660 230 0 1 {name=l_M2C_bt lab=G}
C {lab_pin.sym} 660 200 0 1 {name=l_M2C_b lab=VDDH}
T {Cascode bias diode: long, so PC sits about 0.12 V below what M2C needs} 1000 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 200 0 0 {name=MPC W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l_MPC_t lab=VDDH}
C {lab_pin.sym} 940 200 0 0 {name=l_MPC_g lab=PC}
C {lab_pin.sym} 980 230 0 1 {name=l_MPC_bt lab=PC}
C {lab_pin.sym} 980 200 0 1 {name=l_MPC_b lab=VDDH}
T {PC clamp: two diodes, off at the hold level} 1320 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 200 0 0 {name=M46 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 1 {name=l_M46_t lab=VDDH}
C {lab_pin.sym} 1260 200 0 0 {name=l_M46_g lab=PY}
C {lab_pin.sym} 1300 230 0 1 {name=l_M46_bt lab=PY}
C {lab_pin.sym} 1300 200 0 1 {name=l_M46_b lab=VDDH}
T {Keeps VDDH - PC under 5.5 V while M4X pulls during the boost} 1640 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 200 0 0 {name=M47 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l_M47_t lab=PY}
C {lab_pin.sym} 1580 200 0 0 {name=l_M47_g lab=PC}
C {lab_pin.sym} 1620 230 0 1 {name=l_M47_bt lab=PC}
C {lab_pin.sym} 1620 200 0 1 {name=l_M47_b lab=VDDH}
T {Clamp switch: conducts while G is above S} 40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 400 0 0 {name=M11 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l_M11_t lab=G}
C {lab_pin.sym} -20 400 0 0 {name=l_M11_g lab=S}
C {lab_pin.sym} 20 430 0 1 {name=l_M11_bt lab=T}
C {lab_pin.sym} 20 400 0 1 {name=l_M11_b lab=VDDH}
T {Hold clamp diode: long lvt, each in its own isolated p-well} 360 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 400 0 0 {name=M7 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 370 0 1 {name=l_M7_t lab=T}
C {lab_pin.sym} 300 400 0 0 {name=l_M7_g lab=T}
C {lab_pin.sym} 340 430 0 1 {name=l_M7_bt lab=N1}
C {lab_pin.sym} 340 400 0 1 {name=l_M7_b lab=N1}
T {Hold clamp diode} 680 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 400 0 0 {name=M8 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 370 0 1 {name=l_M8_t lab=N1}
C {lab_pin.sym} 620 400 0 0 {name=l_M8_g lab=N1}
C {lab_pin.sym} 660 430 0 1 {name=l_M8_bt lab=N2}
C {lab_pin.sym} 660 400 0 1 {name=l_M8_b lab=N2}
T {Hold clamp diode} 1000 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 400 0 0 {name=M9 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l_M9_t lab=N2}
C {lab_pin.sym} 940 400 0 0 {name=l_M9_g lab=N2}
C {lab_pin.sym} 980 430 0 1 {name=l_M9_bt lab=N3}
C {lab_pin.sym} 980 400 0 1 {name=l_M9_b lab=N3}
T {Follower: gate on S, drain on VSSH, so no clamp current leaves through S} 1320 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 400 0 0 {name=M10 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=l_M10_t lab=N3}
C {lab_pin.sym} 1260 400 0 0 {name=l_M10_g lab=S}
C {lab_pin.sym} 1300 430 0 1 {name=l_M10_bt lab=VSSH}
C {lab_pin.sym} 1300 400 0 1 {name=l_M10_b lab=N3}
T {Parks the hold clamp at S while off} 1640 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 400 0 0 {name=M12 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l_M12_t lab=N3}
C {lab_pin.sym} 1580 400 0 0 {name=l_M12_g lab=SH}
C {lab_pin.sym} 1620 430 0 1 {name=l_M12_bt lab=S}
C {lab_pin.sym} 1620 400 0 1 {name=l_M12_b lab=VSSH}
T {Tracking clamp: three hold-clamp diodes at W/L x 3} 40 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MT1 W=0.63 L=10 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nrd=0.460317 nrs=0.460317 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l_MT1_t lab=T}
C {lab_pin.sym} -20 600 0 0 {name=l_MT1_g lab=T}
C {lab_pin.sym} 20 630 0 1 {name=l_MT1_bt lab=P1}
C {lab_pin.sym} 20 600 0 1 {name=l_MT1_b lab=P1}
T {Tracking clamp diode} 360 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 600 0 0 {name=MT2 W=0.63 L=10 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nrd=0.460317 nrs=0.460317 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 570 0 1 {name=l_MT2_t lab=P1}
C {lab_pin.sym} 300 600 0 0 {name=l_MT2_g lab=P1}
C {lab_pin.sym} 340 630 0 1 {name=l_MT2_bt lab=P2}
C {lab_pin.sym} 340 600 0 1 {name=l_MT2_b lab=P2}
T {Tracking clamp diode} 680 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 600 0 0 {name=MT3 W=0.63 L=10 nf=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 nrd=0.460317 nrs=0.460317 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 570 0 1 {name=l_MT3_t lab=P2}
C {lab_pin.sym} 620 600 0 0 {name=l_MT3_g lab=P2}
C {lab_pin.sym} 660 630 0 1 {name=l_MT3_bt lab=P3}
C {lab_pin.sym} 660 600 0 1 {name=l_MT3_b lab=P3}
T {Follower at W/L x 3 of M10} 1000 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 600 0 0 {name=MT4 W=6 L=1 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 570 0 1 {name=l_MT4_t lab=P3}
C {lab_pin.sym} 940 600 0 0 {name=l_MT4_g lab=S}
C {lab_pin.sym} 980 630 0 1 {name=l_MT4_bt lab=PB}
C {lab_pin.sym} 980 600 0 1 {name=l_MT4_b lab=P3}
T {Enabled while the boost exceeds 16 I_hold at G} 1320 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 600 0 0 {name=MT5 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 570 0 1 {name=l_MT5_t lab=PB}
C {lab_pin.sym} 1260 600 0 0 {name=l_MT5_g lab=DD}
C {lab_pin.sym} 1300 630 0 1 {name=l_MT5_bt lab=VSSH}
C {lab_pin.sym} 1300 600 0 1 {name=l_MT5_b lab=VSSH}
T {Parks P3 at S while off; weak, so PB is parked first} 1640 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 600 0 0 {name=MT6 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l_MT6_t lab=P3}
C {lab_pin.sym} 1580 600 0 0 {name=l_MT6_g lab=SH}
C {lab_pin.sym} 1620 630 0 1 {name=l_MT6_bt lab=S}
C {lab_pin.sym} 1620 600 0 1 {name=l_MT6_b lab=VSSH}
T {Parks PB while off} 40 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=MT7 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l_MT7_t lab=PB}
C {lab_pin.sym} -20 800 0 0 {name=l_MT7_g lab=ON_N}
C {lab_pin.sym} 20 830 0 1 {name=l_MT7_bt lab=GND}
C {lab_pin.sym} 20 800 0 1 {name=l_MT7_b lab=VSSH}
T {Divides the edge of PB that its well would couple to P3} 360 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 800 0 0 {name=C4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l_C4_t lab=P3}
C {lab_pin.sym} 320 830 0 0 {name=l_C4_b lab=S}
T {Fast clamp diode: wide lvt in its own isolated p-well} 680 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 800 0 0 {name=M14 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 770 0 1 {name=l_M14_t lab=T}
C {lab_pin.sym} 620 800 0 0 {name=l_M14_g lab=T}
C {lab_pin.sym} 660 830 0 1 {name=l_M14_bt lab=F1}
C {lab_pin.sym} 660 800 0 1 {name=l_M14_b lab=F1}
T {Fast clamp diode} 1000 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 800 0 0 {name=M15 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 770 0 1 {name=l_M15_t lab=F1}
C {lab_pin.sym} 940 800 0 0 {name=l_M15_g lab=F1}
C {lab_pin.sym} 980 830 0 1 {name=l_M15_bt lab=F2}
C {lab_pin.sym} 980 800 0 1 {name=l_M15_b lab=F2}
T {Fast clamp diode} 1320 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 800 0 0 {name=M16 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 770 0 1 {name=l_M16_t lab=F2}
C {lab_pin.sym} 1260 800 0 0 {name=l_M16_g lab=F2}
C {lab_pin.sym} 1300 830 0 1 {name=l_M16_bt lab=F3}
C {lab_pin.sym} 1300 800 0 1 {name=l_M16_b lab=F3}
T {Fast clamp diode: four, onset about 1 V above the hold level} 1640 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 800 0 0 {name=M17 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l_M17_t lab=F3}
C {lab_pin.sym} 1580 800 0 0 {name=l_M17_g lab=F3}
C {lab_pin.sym} 1620 830 0 1 {name=l_M17_bt lab=F4}
C {lab_pin.sym} 1620 800 0 1 {name=l_M17_b lab=F4}
T {Fast follower, sized for the peak of the boost at ff_cold} 40 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1000 0 0 {name=M20 W=16 L=0.5 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l_M20_t lab=F4}
C {lab_pin.sym} -20 1000 0 0 {name=l_M20_g lab=S}
C {lab_pin.sym} 20 1030 0 1 {name=l_M20_bt lab=FB}
C {lab_pin.sym} 20 1000 0 1 {name=l_M20_b lab=F4}
T {Enabled while DF is high; L 1 for its leakage at 85 C} 360 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 1000 0 0 {name=M21 W=12 L=1 nf=1 mult=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 970 0 1 {name=l_M21_t lab=FB}
C {lab_pin.sym} 300 1000 0 0 {name=l_M21_g lab=DDF}
C {lab_pin.sym} 340 1030 0 1 {name=l_M21_bt lab=VSSH}
C {lab_pin.sym} 340 1000 0 1 {name=l_M21_b lab=VSSH}
T {Parks F4 at S while off} 680 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 1000 0 0 {name=M13 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 970 0 1 {name=l_M13_t lab=F4}
C {lab_pin.sym} 620 1000 0 0 {name=l_M13_g lab=SH}
C {lab_pin.sym} 660 1030 0 1 {name=l_M13_bt lab=S}
C {lab_pin.sym} 660 1000 0 1 {name=l_M13_b lab=VSSH}
T {Parks FB while off, before F4} 1000 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 1000 0 0 {name=M22 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 970 0 1 {name=l_M22_t lab=FB}
C {lab_pin.sym} 940 1000 0 0 {name=l_M22_g lab=ON_N}
C {lab_pin.sym} 980 1030 0 1 {name=l_M22_bt lab=GND}
C {lab_pin.sym} 980 1000 0 1 {name=l_M22_b lab=VSSH}
T {Divides the edge of FB that the well of M20 couples to F4} 1320 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1000 0 0 {name=C3 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 970 0 0 {name=l_C3_t lab=F4}
C {lab_pin.sym} 1280 1030 0 0 {name=l_C3_b lab=S}
T {Divides the turn-off kick of M21 on FB} 1640 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1000 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 970 0 0 {name=l_C2_t lab=FB}
C {lab_pin.sym} 1600 1030 0 0 {name=l_C2_b lab=VSSH}
T {Copy of the PG current} 40 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1200 0 0 {name=M28 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l_M28_t lab=VDDH}
C {lab_pin.sym} -20 1200 0 0 {name=l_M28_g lab=PG}
C {lab_pin.sym} 20 1230 0 1 {name=l_M28_bt lab=X28}
C {lab_pin.sym} 20 1200 0 1 {name=l_M28_b lab=VDDH}
T {Cascode, so the copy matches M1 at any D} 360 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 1200 0 0 {name=M28C W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 1170 0 1 {name=l_M28C_t lab=X28}
C {lab_pin.sym} 300 1200 0 0 {name=l_M28C_g lab=PC}
C {lab_pin.sym} 340 1230 0 1 {name=l_M28C_bt lab=D}
C {lab_pin.sym} 340 1200 0 1 {name=l_M28C_b lab=VDDH}
T {4 I_hold: D rises while the PG current exceeds it} 680 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 1200 0 0 {name=M29 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 1170 0 1 {name=l_M29_t lab=D}
C {lab_pin.sym} 620 1200 0 0 {name=l_M29_g lab=NHOLD}
C {lab_pin.sym} 660 1230 0 1 {name=l_M29_bt lab=VSSH}
C {lab_pin.sym} 660 1200 0 1 {name=l_M29_b lab=VSSH}
T {Limits D to two thresholds above VSSH} 1000 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 1200 0 0 {name=M30 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 1170 0 1 {name=l_M30_t lab=D}
C {lab_pin.sym} 940 1200 0 0 {name=l_M30_g lab=D}
C {lab_pin.sym} 980 1230 0 1 {name=l_M30_bt lab=DC}
C {lab_pin.sym} 980 1200 0 1 {name=l_M30_b lab=VSSH}
T {Second limit diode} 1320 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 1200 0 0 {name=M31 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 1 {name=l_M31_t lab=DC}
C {lab_pin.sym} 1260 1200 0 0 {name=l_M31_g lab=DC}
C {lab_pin.sym} 1300 1230 0 1 {name=l_M31_bt lab=VSSH}
C {lab_pin.sym} 1300 1200 0 1 {name=l_M31_b lab=VSSH}
T {Holds D low while off, with no hold current} 1640 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 1200 0 0 {name=M44 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l_M44_t lab=D}
C {lab_pin.sym} 1580 1200 0 0 {name=l_M44_g lab=ON_N}
C {lab_pin.sym} 1620 1230 0 1 {name=l_M44_bt lab=VSSH}
C {lab_pin.sym} 1620 1200 0 1 {name=l_M44_b lab=VSSH}
T {Buffer between VSSH and GND, so no node couples to VDDH} 40 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1400 0 0 {name=M32 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l_M32_t lab=DN}
C {lab_pin.sym} -20 1400 0 0 {name=l_M32_g lab=D}
C {lab_pin.sym} 20 1430 0 1 {name=l_M32_bt lab=VSSH}
C {lab_pin.sym} 20 1400 0 1 {name=l_M32_b lab=VSSH}
T {Buffer, first stage} 360 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 1400 0 0 {name=M33 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 1370 0 1 {name=l_M33_t lab=GND}
C {lab_pin.sym} 300 1400 0 0 {name=l_M33_g lab=D}
C {lab_pin.sym} 340 1430 0 1 {name=l_M33_bt lab=DN}
C {lab_pin.sym} 340 1400 0 1 {name=l_M33_b lab=GND}
T {Buffer, second stage} 680 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 1400 0 0 {name=M34 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 1370 0 1 {name=l_M34_t lab=DD}
C {lab_pin.sym} 620 1400 0 0 {name=l_M34_g lab=DN}
C {lab_pin.sym} 660 1430 0 1 {name=l_M34_bt lab=VSSH}
C {lab_pin.sym} 660 1400 0 1 {name=l_M34_b lab=VSSH}
T {Buffer, second stage} 1000 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 1400 0 0 {name=M35 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 1370 0 1 {name=l_M35_t lab=GND}
C {lab_pin.sym} 940 1400 0 0 {name=l_M35_g lab=DN}
C {lab_pin.sym} 980 1430 0 1 {name=l_M35_bt lab=DD}
C {lab_pin.sym} 980 1400 0 1 {name=l_M35_b lab=GND}
T {Copy of the PG current} 1320 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 1400 0 0 {name=M36 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 1370 0 1 {name=l_M36_t lab=VDDH}
C {lab_pin.sym} 1260 1400 0 0 {name=l_M36_g lab=PG}
C {lab_pin.sym} 1300 1430 0 1 {name=l_M36_bt lab=X36}
C {lab_pin.sym} 1300 1400 0 1 {name=l_M36_b lab=VDDH}
T {Cascode of the copy} 1640 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1400 0 0 {name=M36C W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 1 {name=l_M36C_t lab=X36}
C {lab_pin.sym} 1580 1400 0 0 {name=l_M36C_g lab=PC}
C {lab_pin.sym} 1620 1430 0 1 {name=l_M36C_bt lab=DF}
C {lab_pin.sym} 1620 1400 0 1 {name=l_M36C_b lab=VDDH}
T {64 I_hold: DF rises only at the peak; lower, the fast clamp pulls V_GS under the hold level at ff_hot} 40 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1600 0 0 {name=M37 W=64 L=4 nf=32 mult=1 ad=9.28 as=9.86 pd=73.28 ps=77.86 nrd=0.00453125 nrs=0.00453125 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l_M37_t lab=DF}
C {lab_pin.sym} -20 1600 0 0 {name=l_M37_g lab=NHOLD}
C {lab_pin.sym} 20 1630 0 1 {name=l_M37_bt lab=VSSH}
C {lab_pin.sym} 20 1600 0 1 {name=l_M37_b lab=VSSH}
T {Limits DF to two thresholds above VSSH} 360 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 1600 0 0 {name=M38 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 1570 0 1 {name=l_M38_t lab=DF}
C {lab_pin.sym} 300 1600 0 0 {name=l_M38_g lab=DF}
C {lab_pin.sym} 340 1630 0 1 {name=l_M38_bt lab=DFC}
C {lab_pin.sym} 340 1600 0 1 {name=l_M38_b lab=VSSH}
T {Second limit diode} 680 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 1600 0 0 {name=M39 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 1570 0 1 {name=l_M39_t lab=DFC}
C {lab_pin.sym} 620 1600 0 0 {name=l_M39_g lab=DFC}
C {lab_pin.sym} 660 1630 0 1 {name=l_M39_bt lab=VSSH}
C {lab_pin.sym} 660 1600 0 1 {name=l_M39_b lab=VSSH}
T {Holds DF low while off, with no hold current} 1000 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 1600 0 0 {name=M45 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 1570 0 1 {name=l_M45_t lab=DF}
C {lab_pin.sym} 940 1600 0 0 {name=l_M45_g lab=ON_N}
C {lab_pin.sym} 980 1630 0 1 {name=l_M45_bt lab=VSSH}
C {lab_pin.sym} 980 1600 0 1 {name=l_M45_b lab=VSSH}
T {Buffer, first stage} 1320 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 1600 0 0 {name=M40 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 1570 0 1 {name=l_M40_t lab=DFN}
C {lab_pin.sym} 1260 1600 0 0 {name=l_M40_g lab=DF}
C {lab_pin.sym} 1300 1630 0 1 {name=l_M40_bt lab=VSSH}
C {lab_pin.sym} 1300 1600 0 1 {name=l_M40_b lab=VSSH}
T {Buffer, first stage} 1640 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1600 0 0 {name=M41 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 1 {name=l_M41_t lab=GND}
C {lab_pin.sym} 1580 1600 0 0 {name=l_M41_g lab=DF}
C {lab_pin.sym} 1620 1630 0 1 {name=l_M41_bt lab=DFN}
C {lab_pin.sym} 1620 1600 0 1 {name=l_M41_b lab=GND}
T {Buffer, second stage} 40 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1800 0 0 {name=M42 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l_M42_t lab=DDF}
C {lab_pin.sym} -20 1800 0 0 {name=l_M42_g lab=DFN}
C {lab_pin.sym} 20 1830 0 1 {name=l_M42_bt lab=VSSH}
C {lab_pin.sym} 20 1800 0 1 {name=l_M42_b lab=VSSH}
T {Buffer, second stage} 360 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 1800 0 0 {name=M43 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 1770 0 1 {name=l_M43_t lab=GND}
C {lab_pin.sym} 300 1800 0 0 {name=l_M43_g lab=DFN}
C {lab_pin.sym} 340 1830 0 1 {name=l_M43_bt lab=DDF}
C {lab_pin.sym} 340 1800 0 1 {name=l_M43_b lab=GND}
T {Catches PB at VSSH; off once PB sits above VSSH} 1040 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 1800 0 0 {name=MT8 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 1 {name=l_MT8_t lab=GND}
C {lab_pin.sym} 980 1800 0 0 {name=l_MT8_g lab=NHOLD}
C {lab_pin.sym} 1020 1830 0 1 {name=l_MT8_bt lab=PB}
C {lab_pin.sym} 1020 1800 0 1 {name=l_MT8_b lab=VSSH}
T {Holds DC against the fall of D} 1680 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 1800 0 0 {name=C5 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 1770 0 0 {name=l_C5_t lab=DC}
C {lab_pin.sym} 1640 1830 0 0 {name=l_C5_b lab=VSSH}
T {Holds DFC against the fall of DF} 40 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2000 0 0 {name=C6 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1970 0 0 {name=l_C6_t lab=DFC}
C {lab_pin.sym} 0 2030 0 0 {name=l_C6_b lab=VSSH}
T {Catches FB at VSSH; off once FB sits above VSSH} 680 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 2200 0 0 {name=M50 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 2170 0 1 {name=l_M50_t lab=GND}
C {lab_pin.sym} 620 2200 0 0 {name=l_M50_g lab=NHOLD}
C {lab_pin.sym} 660 2230 0 1 {name=l_M50_bt lab=FB}
C {lab_pin.sym} 660 2200 0 1 {name=l_M50_b lab=VSSH}
