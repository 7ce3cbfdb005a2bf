* two couplings to G, one to S, the rest absent
.subckt analog_switch IN OUT G
X0 g s xon_t s sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X1 xon_b xon_n2 xon_n1 xon_n3 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X2 xoff_bp xon_p1 xon_p3 xon_pb sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X3 xon_d xon_df xon_dfn xon_pg sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X4 xon_pc xon_p2 VSSH VSSH sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
C0 g xon_dfn 10.9f
C1 xon_dfn g 1e-15
C2 s xon_t 2.5e-15
C3 xoff_bp xon_t 3.6f
C4 VDDH xon_t 7e-15
.ends
