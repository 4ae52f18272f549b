* schematic of the three-finger pair, its lone finger drawn the other way round
.subckt pair A B G S
XMAIN A G S S sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=1 as=1 pd=4 ps=4 m=3 mult=3
XLONE S G A S sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1 as=1 pd=4 ps=4
XCAP A B sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 mult=2
XLINK A B S sky130_fd_pr__res_high_po w=2.85 l=9.5
.ends pair
