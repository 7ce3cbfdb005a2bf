v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_gen} -200 -300 0 0 0.5 0.5 {}
C {iopin.sym} -200 -240 0 0 {name=p1 lab=IBIAS}
C {opin.sym} -200 -220 0 0 {name=p2 lab=NUNIT}
C {opin.sym} -200 -200 0 0 {name=p3 lab=NCMP}
C {opin.sym} -200 -180 0 0 {name=p4 lab=PCAS}
C {iopin.sym} -200 -160 0 0 {name=p5 lab=VDDH}
C {iopin.sym} -200 -140 0 0 {name=p6 lab=VDDL}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=20 L=4 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=GND}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=GND}
T {IBIAS diode: ten 2 um fingers, 100 nA each} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 0 0 0 {name=M2 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=PB}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=GND}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=GND}
T {One finger: 100 nA into the 1.8 V mirror} 380 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=M3 W=20 L=4 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l9 lab=VDDL}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 660 30 0 1 {name=l11 lab=PB}
C {lab_pin.sym} 660 0 0 1 {name=l12 lab=VDDL}
T {1.8 V diode, ten fingers of 10 nA} 700 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M4 W=20 L=4 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l13 lab=VDDL}
C {lab_pin.sym} 940 0 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 980 30 0 1 {name=l15 lab=NCMP}
C {lab_pin.sym} 980 0 0 1 {name=l16 lab=VDDL}
T {100 nA for the comparator reference} 1020 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 0 0 0 {name=M5 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l17 lab=NCMP}
C {lab_pin.sym} 1260 0 0 0 {name=l18 lab=NCMP}
C {lab_pin.sym} 1300 30 0 1 {name=l19 lab=GND}
C {lab_pin.sym} 1300 0 0 1 {name=l20 lab=GND}
T {NCMP diode: the unit that the comparator mirrors} 1340 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M6 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l21 lab=VDDL}
C {lab_pin.sym} 1580 0 0 0 {name=l22 lab=PB}
C {lab_pin.sym} 1620 30 0 1 {name=l23 lab=NUNIT}
C {lab_pin.sym} 1620 0 0 1 {name=l24 lab=VDDL}
T {One finger: 10 nA} 1660 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=M7 W=16 L=4 nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l25 lab=NUNIT}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=NUNIT}
C {lab_pin.sym} 20 230 0 1 {name=l27 lab=GND}
C {lab_pin.sym} 20 200 0 1 {name=l28 lab=GND}
T {Eight DAC units: the unit carries about 2 nA at tt, so tt calibrates near mid-code} 60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 200 0 0 {name=M8 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 170 0 1 {name=l29 lab=VDDH}
C {lab_pin.sym} 300 200 0 0 {name=l30 lab=P1}
C {lab_pin.sym} 340 230 0 1 {name=l31 lab=P1}
C {lab_pin.sym} 340 200 0 1 {name=l32 lab=VDDH}
T {PCAS stack: four diodes, each in its own n-well, so VDDH - PCAS stays under 5.5 V at ss_cold} 380 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 200 0 0 {name=M9 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 170 0 1 {name=l33 lab=P1}
C {lab_pin.sym} 620 200 0 0 {name=l34 lab=P2}
C {lab_pin.sym} 660 230 0 1 {name=l35 lab=P2}
C {lab_pin.sym} 660 200 0 1 {name=l36 lab=P1}
T {PCAS stack} 700 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 960 200 0 0 {name=M10 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 170 0 1 {name=l37 lab=P2}
C {lab_pin.sym} 940 200 0 0 {name=l38 lab=P3}
C {lab_pin.sym} 980 230 0 1 {name=l39 lab=P3}
C {lab_pin.sym} 980 200 0 1 {name=l40 lab=P2}
T {PCAS stack} 1020 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1280 200 0 0 {name=M11 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 170 0 1 {name=l41 lab=P3}
C {lab_pin.sym} 1260 200 0 0 {name=l42 lab=PCAS}
C {lab_pin.sym} 1300 230 0 1 {name=l43 lab=PCAS}
C {lab_pin.sym} 1300 200 0 1 {name=l44 lab=P3}
T {Four drops: PCAS about VDDH - 4.1 V at tt} 1340 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=M12 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l49 lab=PCAS}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=IBIAS}
C {lab_pin.sym} 20 430 0 1 {name=l51 lab=GND}
C {lab_pin.sym} 20 400 0 1 {name=l52 lab=GND}
T {100 nA through the stack} 60 350 0 0 0.2 0.2 {}
