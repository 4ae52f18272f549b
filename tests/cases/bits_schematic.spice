* schematic of two bits of mirror units, each unit a mirror under a cascode, and their reference
.subckt unit_bit VDD VSS N VB G units=1
XMIR TAIL VB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.2 l=7.5 ad=0.928 as=0.928 pd=6.98 ps=6.98 m={units} mult={units}
XCAS N G TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={units} mult={units}
.ends unit_bit

.subckt bits VDD VSS N VB G0 G1
XREF VB VB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.2 l=7.5 ad=0.928 as=0.928 pd=6.98 ps=6.98
XBIT0 VDD VSS N VB G0 unit_bit
XBIT1 VDD VSS N VB G1 unit_bit units=2
.ends bits
