* Reference mirror

.subckt ref_mirror VDD VSS IREF VB VCAS VTH

* Reference input
* The cascoded two-unit diode sits in dac_sink, inside the units' array, since full scale is set by it against them.
* A short poly link joins IREF to VB, because the two ports are one net and a subcircuit needs an element between them.
XLINK IREF VB sky130_fd_pr__res_generic_po w=1 l=2

* PMOS mirror fed by one unit
XFEED PGATE VB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.2 l=7.5 ad=0.928 as=0.928 pd=6.98 ps=6.98
XPDIODE PGATE PGATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPSOURCE SHIFT PGATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cascode bias and threshold shift
* The long-L diode and the foot resistor move in opposite directions over the corners, so the DAC tail stays near 0.5 V.
XSHIFT SHIFT VCAS VSS sky130_fd_pr__res_high_po w=1 l=250
XVCAS VCAS VCAS CASFOOT VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=3.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFOOT CASFOOT VSS VSS sky130_fd_pr__res_high_po w=1 l=260

* Threshold follower
XFOLLOW VDD SHIFT VTH VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XFOLLOWSINK VTH VB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.2 l=7.5 ad=0.928 as=0.928 pd=6.98 ps=6.98

* Decoupling
* VTH carries 5.5 pF so that one comparator decision moves it by about a millivolt.
XCAPVB VB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 mult=2
XCAPVTH VTH VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3 mult=3
XCAPVCAS VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=22 mult=22

.ends ref_mirror
