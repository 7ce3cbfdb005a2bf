v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hold_dac} -200 -300 0 0 0.5 0.5 {}
C {ipin.sym} -200 -240 0 0 {name=p1 lab=D0}
C {ipin.sym} -200 -220 0 0 {name=p2 lab=D1}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=D2}
C {ipin.sym} -200 -180 0 0 {name=p4 lab=D3}
C {ipin.sym} -200 -160 0 0 {name=p5 lab=NUNIT}
C {opin.sym} -200 -140 0 0 {name=p6 lab=PHOLD}
C {opin.sym} -200 -120 0 0 {name=p7 lab=NHOLD}
C {iopin.sym} -200 -100 0 0 {name=p8 lab=VDDH}
C {iopin.sym} -200 -80 0 0 {name=p9 lab=VSSH}
C {iopin.sym} -200 -60 0 0 {name=p10 lab=VDDL}
C {iopin.sym} -200 -40 0 0 {name=p11 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=U0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=NUNIT}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=GND}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=GND}
T {Always on: N0 = 2 units} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 0 0 0 {name=M2 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=U0}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=NUNIT}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=GND}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 0 0 0 {name=M3 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=PHOLD}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=VDDL}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=U0}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=GND}
T {Tied on, so every unit sees the same drain} 700 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 0 0 0 {name=M4 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=U1}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=NUNIT}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=GND}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=GND}
T {Bit 0: one unit} 1020 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 0 0 0 {name=M5 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=PHOLD}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=D0}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=U1}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=GND}
T {Long switch: its leakage at ff_hot stays in the pA} 1340 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=M6 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=U2}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=NUNIT}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=GND}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=GND}
T {Bit 1: two units} 1660 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=M7 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=U2}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=NUNIT}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=GND}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 200 0 0 {name=M8 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 170 0 1 {name=l29 lab=PHOLD}
C {lab_pin.sym} 300 200 0 0 {name=l30 lab=D1}
C {lab_pin.sym} 340 230 0 1 {name=l31 lab=U2}
C {lab_pin.sym} 340 200 0 1 {name=l32 lab=GND}
T {Long switch: its leakage at ff_hot stays in the pA} 380 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 200 0 0 {name=M9 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 170 0 1 {name=l33 lab=U3}
C {lab_pin.sym} 620 200 0 0 {name=l34 lab=NUNIT}
C {lab_pin.sym} 660 230 0 1 {name=l35 lab=GND}
C {lab_pin.sym} 660 200 0 1 {name=l36 lab=GND}
T {Bit 2: four units} 700 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 200 0 0 {name=M10 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l37 lab=U3}
C {lab_pin.sym} 940 200 0 0 {name=l38 lab=NUNIT}
C {lab_pin.sym} 980 230 0 1 {name=l39 lab=GND}
C {lab_pin.sym} 980 200 0 1 {name=l40 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 200 0 0 {name=M11 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 1 {name=l41 lab=U3}
C {lab_pin.sym} 1260 200 0 0 {name=l42 lab=NUNIT}
C {lab_pin.sym} 1300 230 0 1 {name=l43 lab=GND}
C {lab_pin.sym} 1300 200 0 1 {name=l44 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 200 0 0 {name=M12 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l45 lab=U3}
C {lab_pin.sym} 1580 200 0 0 {name=l46 lab=NUNIT}
C {lab_pin.sym} 1620 230 0 1 {name=l47 lab=GND}
C {lab_pin.sym} 1620 200 0 1 {name=l48 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=M13 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=PHOLD}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=D2}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=U3}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=GND}
T {Long switch: its leakage at ff_hot stays in the pA} 60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 400 0 0 {name=M14 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 370 0 1 {name=l53 lab=U4}
C {lab_pin.sym} 300 400 0 0 {name=l54 lab=NUNIT}
C {lab_pin.sym} 340 430 0 1 {name=l55 lab=GND}
C {lab_pin.sym} 340 400 0 1 {name=l56 lab=GND}
T {Bit 3: eight units} 380 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 400 0 0 {name=M15 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 370 0 1 {name=l57 lab=U4}
C {lab_pin.sym} 620 400 0 0 {name=l58 lab=NUNIT}
C {lab_pin.sym} 660 430 0 1 {name=l59 lab=GND}
C {lab_pin.sym} 660 400 0 1 {name=l60 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 400 0 0 {name=M16 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 370 0 1 {name=l61 lab=U4}
C {lab_pin.sym} 940 400 0 0 {name=l62 lab=NUNIT}
C {lab_pin.sym} 980 430 0 1 {name=l63 lab=GND}
C {lab_pin.sym} 980 400 0 1 {name=l64 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 400 0 0 {name=M17 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 1 {name=l65 lab=U4}
C {lab_pin.sym} 1260 400 0 0 {name=l66 lab=NUNIT}
C {lab_pin.sym} 1300 430 0 1 {name=l67 lab=GND}
C {lab_pin.sym} 1300 400 0 1 {name=l68 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 400 0 0 {name=M18 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l69 lab=U4}
C {lab_pin.sym} 1580 400 0 0 {name=l70 lab=NUNIT}
C {lab_pin.sym} 1620 430 0 1 {name=l71 lab=GND}
C {lab_pin.sym} 1620 400 0 1 {name=l72 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=M19 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l73 lab=U4}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=NUNIT}
C {lab_pin.sym} 20 630 0 1 {name=l75 lab=GND}
C {lab_pin.sym} 20 600 0 1 {name=l76 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 600 0 0 {name=M20 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 570 0 1 {name=l77 lab=U4}
C {lab_pin.sym} 300 600 0 0 {name=l78 lab=NUNIT}
C {lab_pin.sym} 340 630 0 1 {name=l79 lab=GND}
C {lab_pin.sym} 340 600 0 1 {name=l80 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 600 0 0 {name=M21 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 570 0 1 {name=l81 lab=U4}
C {lab_pin.sym} 620 600 0 0 {name=l82 lab=NUNIT}
C {lab_pin.sym} 660 630 0 1 {name=l83 lab=GND}
C {lab_pin.sym} 660 600 0 1 {name=l84 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 600 0 0 {name=M22 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 570 0 1 {name=l85 lab=PHOLD}
C {lab_pin.sym} 940 600 0 0 {name=l86 lab=D3}
C {lab_pin.sym} 980 630 0 1 {name=l87 lab=U4}
C {lab_pin.sym} 980 600 0 1 {name=l88 lab=GND}
T {Long switch: its leakage at ff_hot stays in the pA} 1020 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 600 0 0 {name=M40 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 570 0 1 {name=l89 lab=VDDH}
C {lab_pin.sym} 1260 600 0 0 {name=l90 lab=PHOLD}
C {lab_pin.sym} 1300 630 0 1 {name=l91 lab=PHOLD}
C {lab_pin.sym} 1300 600 0 1 {name=l92 lab=VDDH}
T {PHOLD diode, 1:1 with the off drivers hold sources} 1340 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 600 0 0 {name=M41 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l93 lab=VDDH}
C {lab_pin.sym} 1580 600 0 0 {name=l94 lab=PHOLD}
C {lab_pin.sym} 1620 630 0 1 {name=l95 lab=NHOLD}
C {lab_pin.sym} 1620 600 0 1 {name=l96 lab=VDDH}
T {Copy of I_ref into the NHOLD diode} 1660 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=M42 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l97 lab=NHOLD}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=NHOLD}
C {lab_pin.sym} 20 830 0 1 {name=l99 lab=VSSH}
C {lab_pin.sym} 20 800 0 1 {name=l100 lab=VSSH}
T {NHOLD diode, 1:1 with the on drivers hold sinks} 60 750 0 0 0.2 0.2 {}
