* three fingers, one of them the other way round, a dummy unit and a wire
.subckt pair A B G S
X0 A G S S sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=2 ps=6 w=10 l=0.5
X1 S G A S sky130_fd_pr__nfet_g5v0d10v5 ad=3 pd=8 as=1 ps=4 w=10 l=0.5
X2 A G S S sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=3 ps=8 w=10 l=0.5
X3 A G S S sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=2 ps=6 w=5 l=0.5
X4 A B sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X5 A B sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X6 B B sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X7 A B S sky130_fd_pr__res_high_po_2p85 l=9.5
Cw0 A B 1.5e-15
.ends pair
