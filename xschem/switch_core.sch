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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 W=wsw L=0.5 nf=nfsw mult=1 ad='int((nfsw+1)/2)*wsw/nfsw*0.29' as='int((nfsw+2)/2)*wsw/nfsw*0.29' pd='2*int((nfsw+1)/2)*(wsw/nfsw+0.29)' ps='2*int((nfsw+2)/2)*(wsw/nfsw+0.29)' nrd='0.29/wsw' nrs='0.29/wsw' sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=S}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=S}
T {W 64 (8 fingers): Ron about 80 ohm at tt, 110 ohm at ss_hot with V_GS 2.6 V} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 0 0 0 {name=M2 W=wsw L=0.5 nf=nfsw mult=1 ad='int((nfsw+1)/2)*wsw/nfsw*0.29' as='int((nfsw+2)/2)*wsw/nfsw*0.29' pd='2*int((nfsw+1)/2)*(wsw/nfsw+0.29)' ps='2*int((nfsw+2)/2)*(wsw/nfsw+0.29)' nrd='0.29/wsw' nrs='0.29/wsw' sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=G}
C {lab_pin.sym} 340 30 0 1 {name=l7 lab=S}
C {lab_pin.sym} 340 0 0 1 {name=l8 lab=S}
T {Matches M1, so the switch is symmetric} 380 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=C1 model=cap_mim_m3_1 W=cgs L=cgs MF=1 spiceprefix=X}
C {lab_pin.sym} 640 -30 0 0 {name=l9 lab=G}
C {lab_pin.sym} 640 30 0 0 {name=l10 lab=S}
T {14 x 14 MIM, about 0.4 pF: gives G a share of at least 0.9 to S} 700 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 0 0 0 {name=M3 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l11 lab=S}
C {lab_pin.sym} 940 0 0 0 {name=l12 lab=SH}
C {lab_pin.sym} 980 30 0 1 {name=l13 lab=GND}
C {lab_pin.sym} 980 0 0 1 {name=l14 lab=GND}
T {Long shunt, about 1.3 uA: holds S at 0 V while off and limits its slew} 1020 -50 0 0 0.2 0.2 {}
