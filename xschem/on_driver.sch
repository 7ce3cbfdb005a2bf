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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDH}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=PG}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDH}
T {Reference diode: L 4 for output resistance at nA} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 0 0 0 {name=M2 W=8 L=4 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=VDDH}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=G}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=VDDH}
T {Mirror 1:4 into G (k = 4)} 380 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 0 0 0 {name=M3 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=VDDH}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=OFF_N}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=PG}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VDDH}
T {Shuts the mirror while OFF_N is low} 700 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 0 0 0 {name=M4 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=PG}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=ON}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=B}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=B}
T {M_on: body at B in its own well. W 2 keeps the mirror gate within 5.5 V of VDDH during the boost} 1020 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 0 0 0 {name=M5 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=B}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=ON_N}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=VSSH}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=VSSH}
T {Resets C_on while the channel is off} 1340 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=M6 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=B}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=NHOLD}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=VSSH}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=VSSH}
T {Hold sink, 1:1 with the NHOLD diode of hold_dac} 1660 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C1 model=cap_mim_m3_1 W=con L=con MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l25 lab=B}
C {lab_pin.sym} 0 230 0 0 {name=l26 lab=VSSH}
T {C_on: 12 x 12 MIM, sized for t_on at ss_cold with 4 V in} 60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 200 0 0 {name=M7 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 170 0 1 {name=l27 lab=T}
C {lab_pin.sym} 300 200 0 0 {name=l28 lab=T}
C {lab_pin.sym} 340 230 0 1 {name=l29 lab=N1}
C {lab_pin.sym} 340 200 0 1 {name=l30 lab=N1}
T {Hold clamp diode: long lvt, each in its own isolated p-well} 380 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 200 0 0 {name=M8 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 170 0 1 {name=l31 lab=N1}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=N1}
C {lab_pin.sym} 660 230 0 1 {name=l33 lab=N2}
C {lab_pin.sym} 660 200 0 1 {name=l34 lab=N2}
T {Hold clamp diode} 700 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 200 0 0 {name=M9 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l35 lab=N2}
C {lab_pin.sym} 940 200 0 0 {name=l36 lab=N2}
C {lab_pin.sym} 980 230 0 1 {name=l37 lab=N3}
C {lab_pin.sym} 980 200 0 1 {name=l38 lab=N3}
T {Hold clamp diode} 1020 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 200 0 0 {name=M10 W=2 L=1 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 1 {name=l39 lab=N3}
C {lab_pin.sym} 1260 200 0 0 {name=l40 lab=S}
C {lab_pin.sym} 1300 230 0 1 {name=l41 lab=VSSH}
C {lab_pin.sym} 1300 200 0 1 {name=l42 lab=N3}
T {Follower: gate on S, drain on VSSH, so no clamp current leaves through S} 1340 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 200 0 0 {name=M11 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l43 lab=G}
C {lab_pin.sym} 1580 200 0 0 {name=l44 lab=S}
C {lab_pin.sym} 1620 230 0 1 {name=l45 lab=T}
C {lab_pin.sym} 1620 200 0 1 {name=l46 lab=VDDH}
T {Clamp switch: on while G is above S, so the clamps let go of G when it goes below GND} 1660 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=M12 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l47 lab=N3}
C {lab_pin.sym} -20 400 0 0 {name=l48 lab=SH}
C {lab_pin.sym} 20 430 0 1 {name=l49 lab=S}
C {lab_pin.sym} 20 400 0 1 {name=l50 lab=VSSH}
T {Parks the hold clamp at S while the channel is off, so its follower n-well never goes below GND} 60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 400 0 0 {name=M14 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 370 0 1 {name=l51 lab=T}
C {lab_pin.sym} 300 400 0 0 {name=l52 lab=T}
C {lab_pin.sym} 340 430 0 1 {name=l53 lab=F1}
C {lab_pin.sym} 340 400 0 1 {name=l54 lab=F1}
T {Fast clamp: six wide lvt diodes, enabled only during the boost} 380 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 400 0 0 {name=M15 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 370 0 1 {name=l55 lab=F1}
C {lab_pin.sym} 620 400 0 0 {name=l56 lab=F1}
C {lab_pin.sym} 660 430 0 1 {name=l57 lab=F2}
C {lab_pin.sym} 660 400 0 1 {name=l58 lab=F2}
T {Fast clamp diode} 700 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 400 0 0 {name=M16 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l59 lab=F2}
C {lab_pin.sym} 940 400 0 0 {name=l60 lab=F2}
C {lab_pin.sym} 980 430 0 1 {name=l61 lab=F3}
C {lab_pin.sym} 980 400 0 1 {name=l62 lab=F3}
T {Fast clamp diode} 1020 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 400 0 0 {name=M17 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=l63 lab=F3}
C {lab_pin.sym} 1260 400 0 0 {name=l64 lab=F3}
C {lab_pin.sym} 1300 430 0 1 {name=l65 lab=F4}
C {lab_pin.sym} 1300 400 0 1 {name=l66 lab=F4}
T {Fast clamp diode} 1340 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 400 0 0 {name=M18 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l67 lab=F4}
C {lab_pin.sym} 1580 400 0 0 {name=l68 lab=F4}
C {lab_pin.sym} 1620 430 0 1 {name=l69 lab=F5}
C {lab_pin.sym} 1620 400 0 1 {name=l70 lab=F5}
T {Fast clamp diode} 1660 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M19 W=4 L=1 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l71 lab=F5}
C {lab_pin.sym} -20 600 0 0 {name=l72 lab=F5}
C {lab_pin.sym} 20 630 0 1 {name=l73 lab=F6}
C {lab_pin.sym} 20 600 0 1 {name=l74 lab=F6}
T {Fast clamp diode} 60 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 600 0 0 {name=M20 W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 570 0 1 {name=l75 lab=F6}
C {lab_pin.sym} 300 600 0 0 {name=l76 lab=S}
C {lab_pin.sym} 340 630 0 1 {name=l77 lab=FB}
C {lab_pin.sym} 340 600 0 1 {name=l78 lab=F6}
T {Fast follower, gate on S} 380 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 600 0 0 {name=M21 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 570 0 1 {name=l79 lab=FB}
C {lab_pin.sym} 620 600 0 0 {name=l80 lab=D}
C {lab_pin.sym} 660 630 0 1 {name=l81 lab=VSSH}
C {lab_pin.sym} 660 600 0 1 {name=l82 lab=VSSH}
T {Enables the fast clamp while D is high} 700 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 600 0 0 {name=M13 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 570 0 1 {name=l83 lab=F6}
C {lab_pin.sym} 940 600 0 0 {name=l84 lab=SH}
C {lab_pin.sym} 980 630 0 1 {name=l85 lab=S}
C {lab_pin.sym} 980 600 0 1 {name=l86 lab=VSSH}
T {Parks the fast clamp at S while the channel is off} 1020 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 600 0 0 {name=M28 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 570 0 1 {name=l87 lab=VDDH}
C {lab_pin.sym} 1260 600 0 0 {name=l88 lab=PG}
C {lab_pin.sym} 1300 630 0 1 {name=l89 lab=D}
C {lab_pin.sym} 1300 600 0 1 {name=l90 lab=VDDH}
T {Boost detector: copies the reference current} 1340 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 600 0 0 {name=M29 W=8 L=4 nf=8 mult=1 ad=1.16 as=1.45 pd=10.32 ps=12.9 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l91 lab=D}
C {lab_pin.sym} 1580 600 0 0 {name=l92 lab=NHOLD}
C {lab_pin.sym} 1620 630 0 1 {name=l93 lab=VSSH}
C {lab_pin.sym} 1620 600 0 1 {name=l94 lab=VSSH}
T {Sinks 8 I_hold, so D stays low unless the boost runs} 1660 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=M30 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l95 lab=D}
C {lab_pin.sym} -20 800 0 0 {name=l96 lab=D}
C {lab_pin.sym} 20 830 0 1 {name=l97 lab=DC}
C {lab_pin.sym} 20 800 0 1 {name=l98 lab=DC}
T {Limits D to two diode drops above VSSH} 60 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 800 0 0 {name=M31 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 770 0 1 {name=l99 lab=DC}
C {lab_pin.sym} 300 800 0 0 {name=l100 lab=DC}
C {lab_pin.sym} 340 830 0 1 {name=l101 lab=VSSH}
C {lab_pin.sym} 340 800 0 1 {name=l102 lab=VSSH}
T {Second limit diode} 380 750 0 0 0.2 0.2 {}
