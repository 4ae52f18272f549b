* two bits of mirror units from Magic, a turned finger, a dummy and a perimeter with a scale suffix
.subckt bits VDD VSS N VB G0 G1
X0 xbit1_tail VB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.248 pd=7.18 as=1.248 ps=7.18 w=3.2 l=7.5
X1 VSS VB xbit1_tail VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.248 pd=7.18 as=1.248 ps=7.18 w=3.2 l=7.5
X2 N G1 xbit1_tail VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.78 pd=4.78 as=200.5 ps=1.2k w=2 l=1
X3 N G1 xbit1_tail VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.78 pd=4.78 as=0.39 ps=2.39 w=2 l=1
X4 xbit0_tail VB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.248 pd=7.18 as=1.248 ps=7.18 w=3.2 l=7.5
X5 N G0 xbit0_tail VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.78 pd=4.78 as=0.39 ps=2.39 w=2 l=1
X6 VB VB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.248 pd=7.18 as=1.248 ps=7.18 w=3.2 l=7.5
X7 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.248 pd=7.18 as=1.248 ps=7.18 w=3.2 l=7.5
Cw0 N VSS 2.5e-14
.ends bits
