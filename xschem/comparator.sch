v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator} -400 -620 0 0 0.6 0.6 {}
C {ipin.sym} -400 -480 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -450 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -420 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -390 0 0 {name=p4 lab=NCMP}
C {opin.sym} -400 -360 0 0 {name=p5 lab=OUT}
C {iopin.sym} -400 -330 0 0 {name=p6 lab=VDDH}
C {iopin.sym} -400 -300 0 0 {name=p7 lab=VDDL}
C {iopin.sym} -400 -270 0 0 {name=p8 lab=GND}
T {Enable sequence} 0 -580 0 0 0.4 0.4 {}
T {Three slow inverters order the enable edges: ENB, then ENF (bias on), then ENB2.} 0 -400 0 0 0.25 0.25 {}
T {OUT is released by ENB2 only after the load and the first stage are up, and it is} 0 -378 0 0 0.25 0.25 {}
T {pulled low by ENB before the load turns off, so neither edge glitches OUT past a rail.} 0 -356 0 0 0.25 0.25 {}
T {The capacitors slow the internal edges, since a fast edge couples small nodes below GND.} 0 -334 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 -480 0 0 {name=MI1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 100 -510 0 1 {name=lMI1_t lab=VDDL}
C {lab_pin.sym} 60 -480 0 0 {name=lMI1_g lab=EN}
C {lab_pin.sym} 100 -480 0 1 {name=lMI1_b lab=VDDL}
C {lab_pin.sym} 100 -450 0 1 {name=lMI1_s lab=ENB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 -480 0 0 {name=MI2 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 -510 0 1 {name=lMI2_t lab=ENB}
C {lab_pin.sym} 340 -480 0 0 {name=lMI2_g lab=EN}
C {lab_pin.sym} 380 -480 0 1 {name=lMI2_b lab=GND}
C {lab_pin.sym} 380 -450 0 1 {name=lMI2_s lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -480 0 0 {name=CE model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 -510 0 1 {name=lCE_t lab=ENB}
C {lab_pin.sym} 640 -450 0 1 {name=lCE_b lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 -480 0 0 {name=MI3 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 940 -510 0 1 {name=lMI3_t lab=VDDL}
C {lab_pin.sym} 900 -480 0 0 {name=lMI3_g lab=ENB}
C {lab_pin.sym} 940 -480 0 1 {name=lMI3_b lab=VDDL}
C {lab_pin.sym} 940 -450 0 1 {name=lMI3_s lab=ENF}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 -480 0 0 {name=MI4 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -510 0 1 {name=lMI4_t lab=ENF}
C {lab_pin.sym} 1180 -480 0 0 {name=lMI4_g lab=ENB}
C {lab_pin.sym} 1220 -480 0 1 {name=lMI4_b lab=GND}
C {lab_pin.sym} 1220 -450 0 1 {name=lMI4_s lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 -480 0 0 {name=CF model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1480 -510 0 1 {name=lCF_t lab=ENF}
C {lab_pin.sym} 1480 -450 0 1 {name=lCF_b lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 -480 0 0 {name=MI5 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 -510 0 1 {name=lMI5_t lab=VDDL}
C {lab_pin.sym} 1740 -480 0 0 {name=lMI5_g lab=ENF}
C {lab_pin.sym} 1780 -480 0 1 {name=lMI5_b lab=VDDL}
C {lab_pin.sym} 1780 -450 0 1 {name=lMI5_s lab=ENB2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2040 -480 0 0 {name=MI6 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2060 -510 0 1 {name=lMI6_t lab=ENB2}
C {lab_pin.sym} 2020 -480 0 0 {name=lMI6_g lab=ENF}
C {lab_pin.sym} 2060 -480 0 1 {name=lMI6_b lab=GND}
C {lab_pin.sym} 2060 -450 0 1 {name=lMI6_s lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 -480 0 0 {name=CG model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2320 -510 0 1 {name=lCG_t lab=ENB2}
C {lab_pin.sym} 2320 -450 0 1 {name=lCG_b lab=GND}
T {Tail current} 0 -160 0 0 0.4 0.4 {}
T {Two NCMP units (200 nA) feed a cascoded 1:5 PMOS mirror, so the tail is 1 uA.} 0 20 0 0 0.25 0.25 {}
T {Thick PMOS are sized at L 1, or at L 2 with W/nf of 3 or more, because the model gives} 0 42 0 0 0.25 0.25 {}
T {some other sizes a drain-to-body current larger than the drain current at a few volts of V_DS.} 0 64 0 0 0.25 0.25 {}
T {When ENF falls the reference leg is cut, and PB and PB2 rise to VDDH through the diodes.} 0 86 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 -60 0 0 {name=MR1 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 100 -90 0 1 {name=lMR1_t lab=NR}
C {lab_pin.sym} 60 -60 0 0 {name=lMR1_g lab=NCMP}
C {lab_pin.sym} 100 -60 0 1 {name=lMR1_b lab=GND}
C {lab_pin.sym} 100 -30 0 1 {name=lMR1_s lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 -60 0 0 {name=MR2 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 -90 0 1 {name=lMR2_t lab=NR}
C {lab_pin.sym} 340 -60 0 0 {name=lMR2_g lab=NCMP}
C {lab_pin.sym} 380 -60 0 1 {name=lMR2_b lab=GND}
C {lab_pin.sym} 380 -30 0 1 {name=lMR2_s lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 -60 0 0 {name=MS1 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 -90 0 1 {name=lMS1_t lab=PB2}
C {lab_pin.sym} 620 -60 0 0 {name=lMS1_g lab=ENF}
C {lab_pin.sym} 660 -60 0 1 {name=lMS1_b lab=GND}
C {lab_pin.sym} 660 -30 0 1 {name=lMS1_s lab=NR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 -60 0 0 {name=MPB W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 940 -90 0 1 {name=lMPB_t lab=VDDH}
C {lab_pin.sym} 900 -60 0 0 {name=lMPB_g lab=PB}
C {lab_pin.sym} 940 -60 0 1 {name=lMPB_b lab=VDDH}
C {lab_pin.sym} 940 -30 0 1 {name=lMPB_s lab=PB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -60 0 0 {name=MPB2 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -90 0 1 {name=lMPB2_t lab=PB}
C {lab_pin.sym} 1180 -60 0 0 {name=lMPB2_g lab=PB2}
C {lab_pin.sym} 1220 -60 0 1 {name=lMPB2_b lab=VDDH}
C {lab_pin.sym} 1220 -30 0 1 {name=lMPB2_s lab=PB2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1480 -60 0 0 {name=MPT W=5 L=1 nf=5 mult=1 ad=0.87 as=0.87 pd=7.74 ps=7.74 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1500 -90 0 1 {name=lMPT_t lab=VDDH}
C {lab_pin.sym} 1460 -60 0 0 {name=lMPT_g lab=PB}
C {lab_pin.sym} 1500 -60 0 1 {name=lMPT_b lab=VDDH}
C {lab_pin.sym} 1500 -30 0 1 {name=lMPT_s lab=TC}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1760 -60 0 0 {name=MPTC W=5 L=1 nf=5 mult=1 ad=0.87 as=0.87 pd=7.74 ps=7.74 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 -90 0 1 {name=lMPTC_t lab=TC}
C {lab_pin.sym} 1740 -60 0 0 {name=lMPTC_g lab=PB2}
C {lab_pin.sym} 1780 -60 0 1 {name=lMPTC_b lab=VDDH}
C {lab_pin.sym} 1780 -30 0 1 {name=lMPTC_s lab=TAIL}
T {First stage} 0 260 0 0 0.4 0.4 {}
T {The pair sits in the VDDH well. TAIL has no pull-down. While disabled, the pair holds it} 0 440 0 0 0.25 0.25 {}
T {near min(INP, INN) + |V_T|, so every gate stays within rating for INN from -1.6 to 5 V,} 0 462 0 0 0.25 0.25 {}
T {and the charge into INN on EN edges stays near 6 fC.} 0 484 0 0 0.25 0.25 {}
T {MXC clamps X1 to ND + V_T, which bounds the gate of MN3 and speeds recovery.} 0 506 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 80 360 0 0 {name=MP1 W=16 L=2 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 100 330 0 1 {name=lMP1_t lab=TAIL}
C {lab_pin.sym} 60 360 0 0 {name=lMP1_g lab=INP}
C {lab_pin.sym} 100 360 0 1 {name=lMP1_b lab=VDDH}
C {lab_pin.sym} 100 390 0 1 {name=lMP1_s lab=X1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 360 0 0 {name=MP2 W=16 L=2 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 330 0 1 {name=lMP2_t lab=TAIL}
C {lab_pin.sym} 340 360 0 0 {name=lMP2_g lab=INN}
C {lab_pin.sym} 380 360 0 1 {name=lMP2_b lab=VDDH}
C {lab_pin.sym} 380 390 0 1 {name=lMP2_s lab=ND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 360 0 0 {name=MN1 W=2 L=12 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 330 0 1 {name=lMN1_t lab=ND}
C {lab_pin.sym} 620 360 0 0 {name=lMN1_g lab=ND}
C {lab_pin.sym} 660 360 0 1 {name=lMN1_b lab=GND}
C {lab_pin.sym} 660 390 0 1 {name=lMN1_s lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 920 360 0 0 {name=MN2 W=2 L=12 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 940 330 0 1 {name=lMN2_t lab=X1}
C {lab_pin.sym} 900 360 0 0 {name=lMN2_g lab=ND}
C {lab_pin.sym} 940 360 0 1 {name=lMN2_b lab=GND}
C {lab_pin.sym} 940 390 0 1 {name=lMN2_s lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 360 0 0 {name=MXC W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=lMXC_t lab=X1}
C {lab_pin.sym} 1180 360 0 0 {name=lMXC_g lab=X1}
C {lab_pin.sym} 1220 360 0 1 {name=lMXC_b lab=GND}
C {lab_pin.sym} 1220 390 0 1 {name=lMXC_s lab=ND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 360 0 0 {name=MXD W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1500 330 0 1 {name=lMXD_t lab=X1}
C {lab_pin.sym} 1460 360 0 0 {name=lMXD_g lab=ENB}
C {lab_pin.sym} 1500 360 0 1 {name=lMXD_b lab=GND}
C {lab_pin.sym} 1500 390 0 1 {name=lMXD_s lab=GND}
T {Second stage} 0 680 0 0 0.4 0.4 {}
T {One NCMP unit sets the VDDL load at 200 nA through a 1:2 mirror.} 0 860 0 0 0.25 0.25 {}
T {Every device is thick oxide, because VDDL reaches 1.98 V.} 0 882 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 80 780 0 0 {name=MR3 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 100 750 0 1 {name=lMR3_t lab=NL}
C {lab_pin.sym} 60 780 0 0 {name=lMR3_g lab=NCMP}
C {lab_pin.sym} 100 780 0 1 {name=lMR3_b lab=GND}
C {lab_pin.sym} 100 810 0 1 {name=lMR3_s lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 780 0 0 {name=MS2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 380 750 0 1 {name=lMS2_t lab=PL}
C {lab_pin.sym} 340 780 0 0 {name=lMS2_g lab=ENF}
C {lab_pin.sym} 380 780 0 1 {name=lMS2_b lab=GND}
C {lab_pin.sym} 380 810 0 1 {name=lMS2_s lab=NL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 780 0 0 {name=MPL W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 750 0 1 {name=lMPL_t lab=VDDL}
C {lab_pin.sym} 620 780 0 0 {name=lMPL_g lab=PL}
C {lab_pin.sym} 660 780 0 1 {name=lMPL_b lab=VDDL}
C {lab_pin.sym} 660 810 0 1 {name=lMPL_s lab=PL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 920 780 0 0 {name=MPU W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 940 750 0 1 {name=lMPU_t lab=VDDL}
C {lab_pin.sym} 900 780 0 0 {name=lMPU_g lab=ENF}
C {lab_pin.sym} 940 780 0 1 {name=lMPU_b lab=VDDL}
C {lab_pin.sym} 940 810 0 1 {name=lMPU_s lab=PL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 780 0 0 {name=MP3 W=2 L=1 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 750 0 1 {name=lMP3_t lab=VDDL}
C {lab_pin.sym} 1180 780 0 0 {name=lMP3_g lab=PL}
C {lab_pin.sym} 1220 780 0 1 {name=lMP3_b lab=VDDL}
C {lab_pin.sym} 1220 810 0 1 {name=lMP3_s lab=OUT}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1480 780 0 0 {name=MN3 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1500 750 0 1 {name=lMN3_t lab=OUT}
C {lab_pin.sym} 1460 780 0 0 {name=lMN3_g lab=X1}
C {lab_pin.sym} 1500 780 0 1 {name=lMN3_b lab=GND}
C {lab_pin.sym} 1500 810 0 1 {name=lMN3_s lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1760 780 0 0 {name=MOD1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1780 750 0 1 {name=lMOD1_t lab=OUT}
C {lab_pin.sym} 1740 780 0 0 {name=lMOD1_g lab=ENB}
C {lab_pin.sym} 1780 780 0 1 {name=lMOD1_b lab=GND}
C {lab_pin.sym} 1780 810 0 1 {name=lMOD1_s lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2040 780 0 0 {name=MOD2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2060 750 0 1 {name=lMOD2_t lab=OUT}
C {lab_pin.sym} 2020 780 0 0 {name=lMOD2_g lab=ENB2}
C {lab_pin.sym} 2060 780 0 1 {name=lMOD2_b lab=GND}
C {lab_pin.sym} 2060 810 0 1 {name=lMOD2_s lab=GND}
