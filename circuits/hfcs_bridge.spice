* HFCS bridge
.subckt hfcs_bridge VDD VSS E_STIM E_RET X N P1 P2 HSS_B HSR_B LSS LSS_B LSR LSR_B SLG SLG_B S1 S1_B S2 S2_B S3 S3_B S4 S4_B RP_B

* High-side switches
XHS_STIM E_STIM HSS_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29 m=18 mult=18
XHS_RET E_RET HSR_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29 m=18 mult=18

* Low-side transmission gates
* The PMOS n-wells sit on the electrode pins, which never fall below X, to remove the body effect at X near VDD - 1.2 V.
XLS_STIM_N E_STIM LSS X VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29 m=26 mult=26
XLS_STIM_P E_STIM LSS_B X E_STIM sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29 m=26 mult=26
XLS_RET_N E_RET LSR X VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29 m=26 mult=26
XLS_RET_P E_RET LSR_B X E_RET sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29 m=26 mult=26

* Electrode short
XSL_N E_STIM SLG E_RET VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSL_P E_STIM SLG_B E_RET VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29 m=2 mult=2

* Blocking capacitors, 55 units of 30 um x 30 um each
* The met3 bottom plate sits on X, which stays put in steady chopping while P1 and P2 ramp.
XC1 P1 X sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55 mult=55
XC2 P2 X sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55 mult=55

* Replica electrode for the pre-set
* RREP (1.04 kOhm at tt) and RP stand about 60 Ohm above the 1 kOhm electrode and its switches at tt, so
* that X starts low by the pin side's share of charge. Keep RREP short, because it moves with the resistor
* corner and temperature while the electrode does not.
XRP RREP_TOP RP_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29 m=8 mult=8
XRREP RREP_TOP X VSS sky130_fd_pr__res_high_po w=2.85 l=7.9

* Capacitor switches to N
* Each NMOS sits in the substrate and each PMOS n-well is tied to X.
* N swings above the waiting P1 or P2 for a few ns after each edge, so no junction may join N to P1 or P2.
* The PMOS needs 36 fingers for 60 Ohm at ss_cold with its n-well up to 0.65 V above the source.
XS1_N P1 S1 N VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29 m=12 mult=12
XS1_P P1 S1_B N X sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29 m=36 mult=36
XS2_N P2 S2 N VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29 m=12 mult=12
XS2_P P2 S2_B N X sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29 m=36 mult=36

* Capacitor shorts
* Each NMOS sits in its own p-well on P1 or P2, over a deep n-well on VDD, and each PMOS n-well is tied to X.
* Both remove the body effect, and X never falls below P1 or P2.
XS3_N X S3 P1 P1 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29 m=10 mult=10
XS3_P X S3_B P1 X sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29 m=16 mult=16
XS4_N X S4 P2 P2 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29 m=10 mult=10
XS4_P X S4_B P2 X sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29 m=16 mult=16

.ends hfcs_bridge
