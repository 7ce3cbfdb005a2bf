v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=EN}
C {opin.sym} -300 -370 0 0 {name=p2 lab=SH}
C {opin.sym} -300 -340 0 0 {name=p3 lab=ON}
C {opin.sym} -300 -310 0 0 {name=p4 lab=ON_N}
C {opin.sym} -300 -280 0 0 {name=p5 lab=OFF_N}
C {opin.sym} -300 -250 0 0 {name=p6 lab=OFF}
C {ipin.sym} -300 -220 0 0 {name=p7 lab=PCAS}
C {iopin.sym} -300 -190 0 0 {name=p8 lab=VDDL}
C {iopin.sym} -300 -160 0 0 {name=p9 lab=VDDH}
C {iopin.sym} -300 -130 0 0 {name=p10 lab=VSSH}
C {iopin.sym} -300 -100 0 0 {name=p11 lab=GND}
C {ipin.sym} -300 -70 0 0 {name=p12 lab=SNS}
T {input} 0 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN0 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=en_n}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=GND}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 0 0 0 {name=MP0 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 30 0 0 {name=l5 lab=en_n}
C {lab_pin.sym} 200 0 0 1 {name=l6 lab=EN}
C {lab_pin.sym} 240 -30 0 0 {name=l7 lab=VDDL}
C {lab_pin.sym} 240 0 0 0 {name=l8 lab=VDDL}
T {release delay} 0 170 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 260 0 0 {name=MPC1 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=release_res}
C {lab_pin.sym} -20 260 0 1 {name=l10 lab=en_n}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=VDDL}
C {lab_pin.sym} 20 260 0 0 {name=l12 lab=VDDL}
C {sky130_fd_pr/res_high_po.sym} 220 260 0 0 {name=R1 W=0.35 L=81.5992 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 230 0 0 {name=l13 lab=release_res}
C {lab_pin.sym} 220 290 0 0 {name=l14 lab=release_delay}
C {lab_pin.sym} 200 260 0 1 {name=l15 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 260 0 0 {name=MNC1 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 230 0 0 {name=l16 lab=release_delay}
C {lab_pin.sym} 420 260 0 1 {name=l17 lab=en_n}
C {lab_pin.sym} 460 290 0 0 {name=l18 lab=GND}
C {lab_pin.sym} 460 260 0 0 {name=l19 lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 260 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l20 lab=release_delay}
C {lab_pin.sym} 660 290 0 0 {name=l21 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 260 0 0 {name=MN1 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 230 0 0 {name=l22 lab=release_delay_n}
C {lab_pin.sym} 860 260 0 1 {name=l23 lab=release_delay}
C {lab_pin.sym} 900 290 0 0 {name=l24 lab=GND}
C {lab_pin.sym} 900 260 0 0 {name=l25 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 260 0 0 {name=MP1 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 290 0 0 {name=l26 lab=release_delay_n}
C {lab_pin.sym} 1080 260 0 1 {name=l27 lab=release_delay}
C {lab_pin.sym} 1120 230 0 0 {name=l28 lab=VDDL}
C {lab_pin.sym} 1120 260 0 0 {name=l29 lab=VDDL}
T {R1 C1: about 15 ns} 1380 220 0 0 0.2 0.2 {}
T {hold delay} 0 430 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 520 0 0 {name=MPC2 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l30 lab=hold_delay}
C {lab_pin.sym} -20 520 0 1 {name=l31 lab=boost_n}
C {lab_pin.sym} 20 490 0 0 {name=l32 lab=VDDL}
C {lab_pin.sym} 20 520 0 0 {name=l33 lab=VDDL}
C {sky130_fd_pr/res_high_po.sym} 220 520 0 0 {name=R2 W=0.35 L=82.6761 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 490 0 0 {name=l34 lab=hold_delay}
C {lab_pin.sym} 220 550 0 0 {name=l35 lab=hold_res}
C {lab_pin.sym} 200 520 0 1 {name=l36 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 520 0 0 {name=MNC2 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 490 0 0 {name=l37 lab=hold_res}
C {lab_pin.sym} 420 520 0 1 {name=l38 lab=boost_n}
C {lab_pin.sym} 460 550 0 0 {name=l39 lab=GND}
C {lab_pin.sym} 460 520 0 0 {name=l40 lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 520 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=l41 lab=hold_delay}
C {lab_pin.sym} 660 550 0 0 {name=l42 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 520 0 0 {name=MN2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 490 0 0 {name=l43 lab=hold_delay_n}
C {lab_pin.sym} 860 520 0 1 {name=l44 lab=hold_delay}
C {lab_pin.sym} 900 550 0 0 {name=l45 lab=GND}
C {lab_pin.sym} 900 520 0 0 {name=l46 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 520 0 0 {name=MP2 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 550 0 0 {name=l47 lab=hold_delay_n}
C {lab_pin.sym} 1080 520 0 1 {name=l48 lab=hold_delay}
C {lab_pin.sym} 1120 490 0 0 {name=l49 lab=VDDL}
C {lab_pin.sym} 1120 520 0 0 {name=l50 lab=VDDL}
T {R2 C2: about 15 ns} 1380 480 0 0 0.2 0.2 {}
T {off-driver release} 0 690 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 780 0 0 {name=MN3A W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l51 lab=release}
C {lab_pin.sym} -20 780 0 1 {name=l52 lab=hold_delay_n}
C {lab_pin.sym} 20 810 0 0 {name=l53 lab=release_stack}
C {lab_pin.sym} 20 780 0 0 {name=l54 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 780 0 0 {name=MN3B W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 750 0 0 {name=l55 lab=release_stack}
C {lab_pin.sym} 200 780 0 1 {name=l56 lab=release_delay_n}
C {lab_pin.sym} 240 810 0 0 {name=l57 lab=GND}
C {lab_pin.sym} 240 780 0 0 {name=l58 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 780 0 0 {name=MP3A W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 810 0 0 {name=l59 lab=release}
C {lab_pin.sym} 420 780 0 1 {name=l60 lab=hold_delay_n}
C {lab_pin.sym} 460 750 0 0 {name=l61 lab=VDDL}
C {lab_pin.sym} 460 780 0 0 {name=l62 lab=VDDL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 780 0 0 {name=MP3B W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 810 0 0 {name=l63 lab=release}
C {lab_pin.sym} 640 780 0 1 {name=l64 lab=release_delay_n}
C {lab_pin.sym} 680 750 0 0 {name=l65 lab=VDDL}
C {lab_pin.sym} 680 780 0 0 {name=l66 lab=VDDL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 780 0 0 {name=MN4 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 750 0 0 {name=l67 lab=release_n}
C {lab_pin.sym} 860 780 0 1 {name=l68 lab=release}
C {lab_pin.sym} 900 810 0 0 {name=l69 lab=GND}
C {lab_pin.sym} 900 780 0 0 {name=l70 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 780 0 0 {name=MP4 W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 810 0 0 {name=l71 lab=release_n}
C {lab_pin.sym} 1080 780 0 1 {name=l72 lab=release}
C {lab_pin.sym} 1120 750 0 0 {name=l73 lab=VDDL}
C {lab_pin.sym} 1120 780 0 0 {name=l74 lab=VDDL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 780 0 0 {name=MN5 W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1340 750 0 0 {name=l75 lab=release_drive}
C {lab_pin.sym} 1300 780 0 1 {name=l76 lab=release_n}
C {lab_pin.sym} 1340 810 0 0 {name=l77 lab=GND}
C {lab_pin.sym} 1340 780 0 0 {name=l78 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1540 780 0 0 {name=MP5 W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1560 810 0 0 {name=l79 lab=release_drive}
C {lab_pin.sym} 1520 780 0 1 {name=l80 lab=release_n}
C {lab_pin.sym} 1560 750 0 0 {name=l81 lab=VDDL}
C {lab_pin.sym} 1560 780 0 0 {name=l82 lab=VDDL}
T {boost delay} 0 950 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1040 0 0 {name=MPC3 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l83 lab=boost_res}
C {lab_pin.sym} -20 1040 0 1 {name=l84 lab=release_n}
C {lab_pin.sym} 20 1010 0 0 {name=l85 lab=VDDL}
C {lab_pin.sym} 20 1040 0 0 {name=l86 lab=VDDL}
C {sky130_fd_pr/res_high_po.sym} 220 1040 0 0 {name=R3 W=0.35 L=90.2145 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 1010 0 0 {name=l87 lab=boost_res}
C {lab_pin.sym} 220 1070 0 0 {name=l88 lab=boost_delay}
C {lab_pin.sym} 200 1040 0 1 {name=l89 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 1040 0 0 {name=MNC3 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 1010 0 0 {name=l90 lab=boost_delay}
C {lab_pin.sym} 420 1040 0 1 {name=l91 lab=release_n}
C {lab_pin.sym} 460 1070 0 0 {name=l92 lab=GND}
C {lab_pin.sym} 460 1040 0 0 {name=l93 lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 1040 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 1010 0 0 {name=l94 lab=boost_delay}
C {lab_pin.sym} 660 1070 0 0 {name=l95 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 1040 0 0 {name=MN6 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 1010 0 0 {name=l96 lab=boost_delay_n}
C {lab_pin.sym} 860 1040 0 1 {name=l97 lab=boost_delay}
C {lab_pin.sym} 900 1070 0 0 {name=l98 lab=GND}
C {lab_pin.sym} 900 1040 0 0 {name=l99 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 1040 0 0 {name=MP6 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 1070 0 0 {name=l100 lab=boost_delay_n}
C {lab_pin.sym} 1080 1040 0 1 {name=l101 lab=boost_delay}
C {lab_pin.sym} 1120 1010 0 0 {name=l102 lab=VDDL}
C {lab_pin.sym} 1120 1040 0 0 {name=l103 lab=VDDL}
T {R3 C3: about 15 ns} 1380 1000 0 0 0.2 0.2 {}
T {on-driver boost} 0 1210 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1300 0 0 {name=MN7A W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l104 lab=boost}
C {lab_pin.sym} -20 1300 0 1 {name=l105 lab=en_n}
C {lab_pin.sym} 20 1330 0 0 {name=l106 lab=GND}
C {lab_pin.sym} 20 1300 0 0 {name=l107 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 1300 0 0 {name=MN7B W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 1270 0 0 {name=l108 lab=boost}
C {lab_pin.sym} 200 1300 0 1 {name=l109 lab=boost_delay_n}
C {lab_pin.sym} 240 1330 0 0 {name=l110 lab=GND}
C {lab_pin.sym} 240 1300 0 0 {name=l111 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 1300 0 0 {name=MP7A W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 1330 0 0 {name=l112 lab=boost}
C {lab_pin.sym} 420 1300 0 1 {name=l113 lab=en_n}
C {lab_pin.sym} 460 1270 0 0 {name=l114 lab=boost_stack}
C {lab_pin.sym} 460 1300 0 0 {name=l115 lab=VDDL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 1300 0 0 {name=MP7B W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 1330 0 0 {name=l116 lab=boost_stack}
C {lab_pin.sym} 640 1300 0 1 {name=l117 lab=boost_delay_n}
C {lab_pin.sym} 680 1270 0 0 {name=l118 lab=VDDL}
C {lab_pin.sym} 680 1300 0 0 {name=l119 lab=VDDL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 1300 0 0 {name=MN8 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 1270 0 0 {name=l120 lab=boost_n}
C {lab_pin.sym} 860 1300 0 1 {name=l121 lab=boost}
C {lab_pin.sym} 900 1330 0 0 {name=l122 lab=GND}
C {lab_pin.sym} 900 1300 0 0 {name=l123 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 1300 0 0 {name=MP8 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 1330 0 0 {name=l124 lab=boost_n}
C {lab_pin.sym} 1080 1300 0 1 {name=l125 lab=boost}
C {lab_pin.sym} 1120 1270 0 0 {name=l126 lab=VDDL}
C {lab_pin.sym} 1120 1300 0 0 {name=l127 lab=VDDL}
T {shunt release} 0 1470 0 0 0.3 0.3 {}
T {Taken from ON itself, so SH follows the shifted edge at every corner} 40 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1560 0 0 {name=MNS1 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l_MNS1_t lab=release_sh_n}
C {lab_pin.sym} -20 1560 0 0 {name=l_MNS1_g lab=ON}
C {lab_pin.sym} 20 1590 0 1 {name=l_MNS1_bt lab=GND}
C {lab_pin.sym} 20 1560 0 1 {name=l_MNS1_b lab=GND}
T {ON swings VSSH to VDDL, within this gate's rating} 260 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 1560 0 0 {name=MPS1 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 1530 0 1 {name=l_MPS1_t lab=VDDL}
C {lab_pin.sym} 200 1560 0 0 {name=l_MPS1_g lab=ON}
C {lab_pin.sym} 240 1590 0 1 {name=l_MPS1_bt lab=release_sh_n}
C {lab_pin.sym} 240 1560 0 1 {name=l_MPS1_b lab=VDDL}
T {With the two inverters, holds S about 5 ns after ON rises} 480 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 1560 0 0 {name=CS1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 1530 0 0 {name=l_CS1_t lab=release_sh_n}
C {lab_pin.sym} 440 1590 0 0 {name=l_CS1_b lab=GND}
T {Second inverter} 700 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 1560 0 0 {name=MNS2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 1530 0 1 {name=l_MNS2_t lab=release_sh}
C {lab_pin.sym} 640 1560 0 0 {name=l_MNS2_g lab=release_sh_n}
C {lab_pin.sym} 680 1590 0 1 {name=l_MNS2_bt lab=GND}
C {lab_pin.sym} 680 1560 0 1 {name=l_MNS2_b lab=GND}
T {Second inverter} 920 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 880 1560 0 0 {name=MPS2 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 1530 0 1 {name=l_MPS2_t lab=VDDL}
C {lab_pin.sym} 860 1560 0 0 {name=l_MPS2_g lab=release_sh_n}
C {lab_pin.sym} 900 1590 0 1 {name=l_MPS2_bt lab=release_sh}
C {lab_pin.sym} 900 1560 0 1 {name=l_MPS2_b lab=VDDL}
T {shunt gate: SH rises with boost and falls after release_sh} 0 1730 0 0 0.3 0.3 {}
T {NAND of boost, release_sh and conducts} 40 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1820 0 0 {name=MN12A W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l_MN12A_t lab=SH}
C {lab_pin.sym} -20 1820 0 0 {name=l_MN12A_g lab=boost}
C {lab_pin.sym} 20 1850 0 1 {name=l_MN12A_bt lab=sh_stack}
C {lab_pin.sym} 20 1820 0 1 {name=l_MN12A_b lab=GND}
T {NAND, middle device} 260 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 1820 0 0 {name=MN12B W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 1790 0 1 {name=l_MN12B_t lab=sh_stack}
C {lab_pin.sym} 200 1820 0 0 {name=l_MN12B_g lab=release_sh}
C {lab_pin.sym} 240 1850 0 1 {name=l_MN12B_bt lab=sh_stack2}
C {lab_pin.sym} 240 1820 0 1 {name=l_MN12B_b lab=GND}
T {Raises SH as boost falls, before OFF_N falls} 480 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 1820 0 0 {name=MP12A W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 1790 0 1 {name=l_MP12A_t lab=VDDL}
C {lab_pin.sym} 420 1820 0 0 {name=l_MP12A_g lab=boost}
C {lab_pin.sym} 460 1850 0 1 {name=l_MP12A_bt lab=SH}
C {lab_pin.sym} 460 1820 0 1 {name=l_MP12A_b lab=VDDL}
T {NAND, second pull-up} 700 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 1820 0 0 {name=MP12B W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 1790 0 1 {name=l_MP12B_t lab=VDDL}
C {lab_pin.sym} 640 1820 0 0 {name=l_MP12B_g lab=release_sh}
C {lab_pin.sym} 680 1850 0 1 {name=l_MP12B_bt lab=SH}
C {lab_pin.sym} 680 1820 0 1 {name=l_MP12B_b lab=VDDL}
T {Divides the gate kick on the stack node} 920 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 1820 0 0 {name=CST model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 880 1790 0 0 {name=l_CST_t lab=sh_stack}
C {lab_pin.sym} 880 1850 0 0 {name=l_CST_b lab=GND}
T {down latch} 0 1990 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2080 0 0 {name=MPU1 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2110 0 0 {name=l173 lab=set}
C {lab_pin.sym} -20 2080 0 1 {name=l174 lab=boost_n}
C {lab_pin.sym} 20 2050 0 0 {name=l175 lab=VDDL}
C {lab_pin.sym} 20 2080 0 0 {name=l176 lab=VDDL}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 2080 0 0 {name=MPU2 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 2110 0 0 {name=l177 lab=set_n}
C {lab_pin.sym} 200 2080 0 1 {name=l178 lab=boost}
C {lab_pin.sym} 240 2050 0 0 {name=l179 lab=VDDL}
C {lab_pin.sym} 240 2080 0 0 {name=l180 lab=VDDL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 2080 0 0 {name=MND1 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 2050 0 0 {name=l181 lab=set}
C {lab_pin.sym} 420 2080 0 1 {name=l182 lab=set_n}
C {lab_pin.sym} 460 2110 0 0 {name=l183 lab=VSSH}
C {lab_pin.sym} 460 2080 0 0 {name=l184 lab=VSSH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 2080 0 0 {name=MND2 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 2050 0 0 {name=l185 lab=set_n}
C {lab_pin.sym} 640 2080 0 1 {name=l186 lab=set}
C {lab_pin.sym} 680 2110 0 0 {name=l187 lab=VSSH}
C {lab_pin.sym} 680 2080 0 0 {name=l188 lab=VSSH}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 2080 0 0 {name=CK model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 880 2050 0 0 {name=l189 lab=boost_n}
C {lab_pin.sym} 880 2110 0 0 {name=l190 lab=set_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 2080 0 0 {name=CSET model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 2050 0 0 {name=l191 lab=set}
C {lab_pin.sym} 1100 2110 0 0 {name=l192 lab=VSSH}
T {CK pulls set_n down as boost_n falls, so MPU1 overrides MND1.} 1380 2040 0 0 0.2 0.2 {}
T {CSET takes set down with VSSH while VDDL is absent.} 1380 2065 0 0 0.2 0.2 {}
T {boost outputs} 0 2250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2340 0 0 {name=MPO1 W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l193 lab=ON_N}
C {lab_pin.sym} -20 2340 0 1 {name=l194 lab=set}
C {lab_pin.sym} 20 2310 0 0 {name=l195 lab=VDDL}
C {lab_pin.sym} 20 2340 0 0 {name=l196 lab=VDDL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 2340 0 0 {name=MNO1 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 2310 0 0 {name=l197 lab=ON_N}
C {lab_pin.sym} 200 2340 0 1 {name=l198 lab=set}
C {lab_pin.sym} 240 2370 0 0 {name=l199 lab=VSSH}
C {lab_pin.sym} 240 2340 0 0 {name=l200 lab=VSSH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 2340 0 0 {name=MPO2 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 2370 0 0 {name=l201 lab=ON}
C {lab_pin.sym} 420 2340 0 1 {name=l202 lab=ON_N}
C {lab_pin.sym} 460 2310 0 0 {name=l203 lab=VDDL}
C {lab_pin.sym} 460 2340 0 0 {name=l204 lab=VDDL}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 660 2340 0 0 {name=MNO2 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 2310 0 0 {name=l205 lab=ON}
C {lab_pin.sym} 640 2340 0 1 {name=l206 lab=ON_N}
C {lab_pin.sym} 680 2370 0 0 {name=l207 lab=VSSH}
C {lab_pin.sym} 680 2340 0 0 {name=l208 lab=VSSH}
T {up latch} 0 2510 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2600 0 0 {name=MPL1 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2630 0 0 {name=l209 lab=OFF_N}
C {lab_pin.sym} -20 2600 0 1 {name=l210 lab=OFF}
C {lab_pin.sym} 20 2570 0 0 {name=l211 lab=VDDH}
C {lab_pin.sym} 20 2600 0 0 {name=l212 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 2600 0 0 {name=MPL2 W=3 L=0.5 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 2630 0 0 {name=l213 lab=OFF}
C {lab_pin.sym} 200 2600 0 1 {name=l214 lab=OFF_N}
C {lab_pin.sym} 240 2570 0 0 {name=l215 lab=VDDH}
C {lab_pin.sym} 240 2600 0 0 {name=l216 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 2600 0 0 {name=MPK1 W=14 L=0.5 nf=2 mult=1 ad=2.03 as=4.06 pd=14.58 ps=29.16 nrd=0.0207 nrs=0.0207 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 2630 0 0 {name=l217 lab=off_n_cascode}
C {lab_pin.sym} 420 2600 0 1 {name=l218 lab=PCAS}
C {lab_pin.sym} 460 2570 0 0 {name=l219 lab=OFF_N}
C {lab_pin.sym} 460 2600 0 0 {name=l220 lab=OFF_N}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 2600 0 0 {name=MPK2 W=6 L=0.5 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 2630 0 0 {name=l221 lab=off_cascode}
C {lab_pin.sym} 640 2600 0 1 {name=l222 lab=PCAS}
C {lab_pin.sym} 680 2570 0 0 {name=l223 lab=OFF}
C {lab_pin.sym} 680 2600 0 0 {name=l224 lab=OFF}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 2600 0 0 {name=MNL1 W=20 L=0.5 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 2570 0 0 {name=l225 lab=off_n_cascode}
C {lab_pin.sym} 860 2600 0 1 {name=l226 lab=release_n}
C {lab_pin.sym} 900 2630 0 0 {name=l227 lab=GND}
C {lab_pin.sym} 900 2600 0 0 {name=l228 lab=GND}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 2600 0 0 {name=MNL2 W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 2570 0 0 {name=l229 lab=off_cascode}
C {lab_pin.sym} 1080 2600 0 1 {name=l230 lab=release_drive}
C {lab_pin.sym} 1120 2630 0 0 {name=l231 lab=GND}
C {lab_pin.sym} 1120 2600 0 0 {name=l232 lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 2600 0 0 {name=CX1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1320 2570 0 0 {name=l233 lab=off_n_cascode}
C {lab_pin.sym} 1320 2630 0 0 {name=l234 lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 2600 0 0 {name=CX2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 2570 0 0 {name=l235 lab=off_cascode}
C {lab_pin.sym} 1540 2630 0 0 {name=l236 lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 2600 0 0 {name=CS model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 2570 0 0 {name=l237 lab=OFF_N}
C {lab_pin.sym} 1760 2630 0 0 {name=l238 lab=GND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 2600 0 0 {name=CP model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 1980 2570 0 0 {name=l239 lab=PCAS}
C {lab_pin.sym} 1980 2630 0 0 {name=l240 lab=VDDH}
T {CS keeps OFF_N low while VDDH ramps with PCAS undriven.} 2260 2560 0 0 0.2 0.2 {}
T {CX1 and CX2 absorb the gate kick of MNL1 and MNL2, so their drains stay above GND.} 2260 2585 0 0 0.2 0.2 {}
T {CP holds PCAS against the cascode edges.} 2260 2610 0 0 0.2 0.2 {}
T {power-up clamp} 0 2770 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2860 0 0 {name=MPZ1 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2890 0 0 {name=l241 lab=clamp1}
C {lab_pin.sym} -20 2860 0 1 {name=l242 lab=clamp1}
C {lab_pin.sym} 20 2830 0 0 {name=l243 lab=VDDH}
C {lab_pin.sym} 20 2860 0 0 {name=l244 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 2860 0 0 {name=MPZ2 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 2890 0 0 {name=l245 lab=clamp2}
C {lab_pin.sym} 200 2860 0 1 {name=l246 lab=clamp2}
C {lab_pin.sym} 240 2830 0 0 {name=l247 lab=clamp1}
C {lab_pin.sym} 240 2860 0 0 {name=l248 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 2860 0 0 {name=MPZ3 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 2890 0 0 {name=l249 lab=clamp3}
C {lab_pin.sym} 420 2860 0 1 {name=l250 lab=clamp3}
C {lab_pin.sym} 460 2830 0 0 {name=l251 lab=clamp2}
C {lab_pin.sym} 460 2860 0 0 {name=l252 lab=VDDH}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 2860 0 0 {name=MPZR W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 2890 0 0 {name=l253 lab=clamp3}
C {lab_pin.sym} 640 2860 0 1 {name=l254 lab=OFF}
C {lab_pin.sym} 680 2830 0 0 {name=l255 lab=VDDH}
C {lab_pin.sym} 680 2860 0 0 {name=l256 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 2860 0 0 {name=MNZ W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 2830 0 0 {name=l257 lab=clamp3}
C {lab_pin.sym} 860 2860 0 1 {name=l258 lab=PCAS}
C {lab_pin.sym} 900 2890 0 0 {name=l259 lab=OFF_N}
C {lab_pin.sym} 900 2860 0 0 {name=l260 lab=OFF_N}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 2860 0 0 {name=MNF W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 2830 0 0 {name=l261 lab=VDDH}
C {lab_pin.sym} 1080 2860 0 1 {name=l262 lab=PCAS}
C {lab_pin.sym} 1120 2890 0 0 {name=l263 lab=OFF}
C {lab_pin.sym} 1120 2860 0 0 {name=l264 lab=OFF}
T {MNZ conducts only while PCAS is undriven, and MPZ1 to MPZ3 then keep OFF_N within 4.5 V of VDDH.} 1380 2820 0 0 0.2 0.2 {}
T {With PCAS driven, MNZ keeps OFF_N from sinking below PCAS on leakage, and MNF does the same for OFF.} 1380 2845 0 0 0.2 0.2 {}
T {MPZR ties clamp3 to VDDH while OFF_N is high, so the p-well of MNZ stays reverse biased.} 1380 2870 0 0 0.2 0.2 {}
T {power-up hold} 0 3030 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 3120 0 0 {name=MPH W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 3150 0 0 {name=l265 lab=hold_n}
C {lab_pin.sym} -20 3120 0 1 {name=l266 lab=PCAS}
C {lab_pin.sym} 20 3090 0 0 {name=l267 lab=VDDH}
C {lab_pin.sym} 20 3120 0 0 {name=l268 lab=VDDH}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 3120 0 0 {name=CHV model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 220 3090 0 0 {name=l269 lab=hold_n}
C {lab_pin.sym} 220 3150 0 0 {name=l270 lab=VDDH}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 3120 0 0 {name=CHG model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 440 3090 0 0 {name=l271 lab=hold_n}
C {lab_pin.sym} 440 3150 0 0 {name=l272 lab=GND}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 3120 0 0 {name=MPB W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 3150 0 0 {name=l273 lab=hold_sink}
C {lab_pin.sym} 640 3120 0 1 {name=l274 lab=hold_n}
C {lab_pin.sym} 680 3090 0 0 {name=l275 lab=OFF_N}
C {lab_pin.sym} 680 3120 0 0 {name=l276 lab=VDDH}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 3120 0 0 {name=MNB W=40 L=0.5 nf=4 mult=1 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 3090 0 0 {name=l277 lab=hold_sink}
C {lab_pin.sym} 860 3120 0 1 {name=l278 lab=GND}
C {lab_pin.sym} 900 3150 0 0 {name=l279 lab=GND}
C {lab_pin.sym} 900 3120 0 0 {name=l280 lab=GND}
T {While PCAS is undriven, hold_n stays low and MNB sinks leakage through MPB,} 1160 3080 0 0 0.2 0.2 {}
T {so OFF_N holds against the clamp with VDDL absent.} 1160 3105 0 0 0.2 0.2 {}
T {sense latch} 0 3300 0 0 0.3 0.3 {}
T {Passes the sense only while SH holds S} 40 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 3400 0 0 {name=MSS W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 3370 0 1 {name=l_MSS_t lab=SNS}
C {lab_pin.sym} -20 3400 0 0 {name=l_MSS_g lab=SH}
C {lab_pin.sym} 20 3430 0 1 {name=l_MSS_bt lab=sense}
C {lab_pin.sym} 20 3400 0 1 {name=l_MSS_b lab=GND}
T {Resets the latch while the channel is off} 260 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 220 3400 0 0 {name=MSR W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 240 3370 0 1 {name=l_MSR_t lab=VDDL}
C {lab_pin.sym} 200 3400 0 0 {name=l_MSR_g lab=boost}
C {lab_pin.sym} 240 3430 0 1 {name=l_MSR_bt lab=sense}
C {lab_pin.sym} 240 3400 0 1 {name=l_MSR_b lab=VDDL}
T {Latch inverter} 480 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 3400 0 0 {name=MSI1 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 3370 0 1 {name=l_MSI1_t lab=conducts}
C {lab_pin.sym} 420 3400 0 0 {name=l_MSI1_g lab=sense}
C {lab_pin.sym} 460 3430 0 1 {name=l_MSI1_bt lab=GND}
C {lab_pin.sym} 460 3400 0 1 {name=l_MSI1_b lab=GND}
T {Latch inverter} 700 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 660 3400 0 0 {name=MSI2 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 680 3370 0 1 {name=l_MSI2_t lab=VDDL}
C {lab_pin.sym} 640 3400 0 0 {name=l_MSI2_g lab=sense}
C {lab_pin.sym} 680 3430 0 1 {name=l_MSI2_bt lab=conducts}
C {lab_pin.sym} 680 3400 0 1 {name=l_MSI2_b lab=VDDL}
T {Weak keeper once the pair conducts} 920 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 3400 0 0 {name=MSK1 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 900 3370 0 1 {name=l_MSK1_t lab=sense}
C {lab_pin.sym} 860 3400 0 0 {name=l_MSK1_g lab=conducts}
C {lab_pin.sym} 900 3430 0 1 {name=l_MSK1_bt lab=GND}
C {lab_pin.sym} 900 3400 0 1 {name=l_MSK1_b lab=GND}
T {Weak keeper of the idle level} 1140 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 3400 0 0 {name=MSK2 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 3370 0 1 {name=l_MSK2_t lab=VDDL}
C {lab_pin.sym} 1080 3400 0 0 {name=l_MSK2_g lab=conducts}
C {lab_pin.sym} 1120 3430 0 1 {name=l_MSK2_bt lab=sense}
C {lab_pin.sym} 1120 3400 0 1 {name=l_MSK2_b lab=VDDL}
T {NAND, lower device: SH falls only once the pair conducts} 1360 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1320 3400 0 0 {name=MN12C W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1340 3370 0 1 {name=l_MN12C_t lab=sh_stack2}
C {lab_pin.sym} 1300 3400 0 0 {name=l_MN12C_g lab=conducts}
C {lab_pin.sym} 1340 3430 0 1 {name=l_MN12C_bt lab=GND}
C {lab_pin.sym} 1340 3400 0 1 {name=l_MN12C_b lab=GND}
T {NAND, third pull-up} 1580 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1540 3400 0 0 {name=MP12C W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1560 3370 0 1 {name=l_MP12C_t lab=VDDL}
C {lab_pin.sym} 1520 3400 0 0 {name=l_MP12C_g lab=conducts}
C {lab_pin.sym} 1560 3430 0 1 {name=l_MP12C_bt lab=SH}
C {lab_pin.sym} 1560 3400 0 1 {name=l_MP12C_b lab=VDDL}
T {Keeps the lower stack node off GND at the edges} 1800 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 3400 0 0 {name=CST2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 3370 0 0 {name=l_CST2_t lab=sh_stack2}
C {lab_pin.sym} 1760 3430 0 0 {name=l_CST2_b lab=GND}
