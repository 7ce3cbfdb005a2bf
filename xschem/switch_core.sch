v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switch_core} -200 -300 0 0 0.5 0.5 {}
C {iopin.sym} -200 -240 0 0 {name=p1 lab=IN}
C {iopin.sym} -200 -220 0 0 {name=p2 lab=OUT}
C {ipin.sym} -200 -200 0 0 {name=p3 lab=G}
C {iopin.sym} -200 -180 0 0 {name=p4 lab=S}
C {ipin.sym} -200 -160 0 0 {name=p5 lab=SH}
C {iopin.sym} -200 -140 0 0 {name=p6 lab=VDDH}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=GND}
C {opin.sym} -200 -100 0 0 {name=p8 lab=SNS}
T {W 64 in 8 fingers: Ron about 75 ohm at tt with V_GS 2.9 V} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=wsw L=0.5 nf=nfsw mult=1 ad='int((nfsw+1)/2)*wsw/nfsw*0.29' as='int((nfsw+2)/2)*wsw/nfsw*0.29' pd='2*int((nfsw+1)/2)*(wsw/nfsw+0.29)' ps='2*int((nfsw+2)/2)*(wsw/nfsw+0.29)' nrd='0.29/wsw' nrs='0.29/wsw' sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l_M1_t lab=IN}
C {lab_pin.sym} -20 0 0 0 {name=l_M1_g lab=G}
C {lab_pin.sym} 20 30 0 1 {name=l_M1_bt lab=S}
C {lab_pin.sym} 20 0 0 1 {name=l_M1_b lab=S}
T {Matches M1, so the switch is symmetric} 360 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 0 0 0 {name=M2 W=wsw L=0.5 nf=nfsw mult=1 ad='int((nfsw+1)/2)*wsw/nfsw*0.29' as='int((nfsw+2)/2)*wsw/nfsw*0.29' pd='2*int((nfsw+1)/2)*(wsw/nfsw+0.29)' ps='2*int((nfsw+2)/2)*(wsw/nfsw+0.29)' nrd='0.29/wsw' nrs='0.29/wsw' sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l_M2_t lab=OUT}
C {lab_pin.sym} 300 0 0 0 {name=l_M2_g lab=G}
C {lab_pin.sym} 340 30 0 1 {name=l_M2_bt lab=S}
C {lab_pin.sym} 340 0 0 1 {name=l_M2_b lab=S}
T {Shunt, about 0.5 mA at 1.62 V: holds S at GND while either boost moves G} 680 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 0 0 0 {name=M3 W=16 L=0.5 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l_M3_t lab=S}
C {lab_pin.sym} 620 0 0 0 {name=l_M3_g lab=SH}
C {lab_pin.sym} 660 30 0 1 {name=l_M3_bt lab=GND}
C {lab_pin.sym} 660 0 0 1 {name=l_M3_b lab=GND}
T {Senses V_GS at the pair threshold and releases SH through the level shifter} 1000 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 0 0 0 {name=M4 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l_M4_t lab=SNS}
C {lab_pin.sym} 940 0 0 0 {name=l_M4_g lab=G}
C {lab_pin.sym} 980 30 0 1 {name=l_M4_bt lab=S}
C {lab_pin.sym} 980 0 0 1 {name=l_M4_b lab=S}
