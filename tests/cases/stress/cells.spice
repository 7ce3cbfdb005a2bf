* Two levels of subcircuits for the stress bench's reader
.subckt inner_a D G VSS
XM1 D G inner VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1
XM3 inner G VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
.subckt inner_b IN OUT VDD
XM2 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15
+ W=1 nf=1
.ends
.subckt top IN OUT VDD
xa mid IN 0 inner_a
xb mid OUT VDD inner_b
.ends
.subckt half A B C
XM9 A B C C sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
