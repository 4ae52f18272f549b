* Compliance comparator
.subckt comply_comp VDD VDDL VSS N VTH VB STB LOW

* Invert the strobe
XSTB_P STB_B STB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSTB_N STB_B STB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Preamplifier bias, one sink unit
XPFEED PBIAS VB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.2 l=7.5 ad=0.928 as=0.928 pd=6.98 ps=6.98
XPDIODE PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPTAIL PTAIL PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS-input preamplifier
* PMOS inputs keep the pair working with VTH near 0.8 V at ss_cold and let N go from 0 V to VDD.
* The pair is wide for gain near weak inversion and 40 um2 a side for matching, and it keeps the latch's kick off N and VTH.
* Long diode loads give a gain of about 9, so the latch's own offset counts a ninth.
XPRE_N PRE_N N PTAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPRE_TH PRE_TH VTH PTAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XLOAD_N PRE_N PRE_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLOAD_TH PRE_TH PRE_TH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bleeds of a quarter unit pull a starved output down, because cold diode loads alone let it hang for several decisions.
XBLEED_N PRE_N VB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=7.5 ad=0.232 as=0.232 pd=2.18 ps=2.18
XBLEED_TH PRE_TH VB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=7.5 ad=0.232 as=0.232 pd=2.18 ps=2.18

* PMOS-input latch, evaluates while STB is high
* The preamplifier inverts, so the latch side of N reads PRE_TH.
XTAIL TAIL STB_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN_N DRAIN_N PRE_TH TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN_TH DRAIN_TH PRE_N TAIL VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCROSS_P_N SET RESET DRAIN_N VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCROSS_P_TH RESET SET DRAIN_TH VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCROSS_N_N SET RESET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCROSS_N_TH RESET SET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Clear the latch while STB is low
XCLEAR_SET SET STB_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLEAR_RESET RESET STB_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLEAR_DRAIN_N DRAIN_N STB_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLEAR_DRAIN_TH DRAIN_TH STB_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Hold the decision in a NOR latch
XHOLD_P1 HOLD_MID RESET VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHOLD_P2 HOLD HOLD_B HOLD_MID VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHOLD_N1 HOLD RESET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHOLD_N2 HOLD HOLD_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHOLD_B_P1 HOLD_B_MID SET VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHOLD_B_P2 HOLD_B HOLD HOLD_B_MID VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHOLD_B_N1 HOLD_B SET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHOLD_B_N2 HOLD_B HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output stage on VDDL
* The 5 V PMOS sees its gate at VDD above its VDDL source, which keeps it off with no static current.
XOUT_P LOW HOLD_B VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOUT_N LOW HOLD_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends comply_comp
