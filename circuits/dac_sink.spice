* Current-sink DAC

.subckt dac_bit VDD VSS N VB VCAS B SN SD units=1 switches=1

* Mirror unit and steering cascodes
* The mirror unit is 24 um2 at about 0.45 V overdrive to hold the carry DNL under mismatch.
XMIR TAIL VB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.2 l=7.5 ad=0.928 as=0.928 pd=6.98 ps=6.98 m={units} mult={units}
XCASN N GATEN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={units} mult={units}
XCASD VDD GATED TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={units} mult={units}

* Kick cancellation
* These gate capacitors invert when their select line falls and take back the charge that the mirror
* releases onto VB as it leaves triode. Their length sets the cancellation, so keep it matched to the unit.
XDUMMYN SELNB VB SELNB VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2.4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={units} mult={units}
XDUMMYD SELDB VB SELDB VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2.4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={units} mult={units}

* Select N side
XNANDN1 SELNB B MIDN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={switches} mult={switches}
XNANDN2 MIDN SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={switches} mult={switches}
XNANDN3 SELNB B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={switches} mult={switches}
XNANDN4 SELNB SN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={switches} mult={switches}
XINVN1 SELN SELNB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINVN2 SELN SELNB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPASSN1 GATEN SELN VCAS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={switches} mult={switches}
XPASSN2 GATEN SELNB VCAS VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={switches} mult={switches}
* The weak pull-down lets the other cascode turn on before this one turns off.
XPULLN GATEN SELNB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={switches} mult={switches}

* Select dump side
XNANDD1 SELDB B MIDD VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={switches} mult={switches}
XNANDD2 MIDD SD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={switches} mult={switches}
XNANDD3 SELDB B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={switches} mult={switches}
XNANDD4 SELDB SD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={switches} mult={switches}
XINVD1 SELD SELDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINVD2 SELD SELDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPASSD1 GATED SELD VCAS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={switches} mult={switches}
XPASSD2 GATED SELDB VCAS VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={switches} mult={switches}
XPULLD GATED SELDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={switches} mult={switches}

.ends dac_bit

.subckt dac_sink VDD VSS N VB VCAS B0 B1 B2 B3 B4 B5 B6 B7 DEN STEER

* Shared steering decode
XSTINV1 STEERB STEER VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTINV2 STEERB STEER VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSNNAND1 SNB DEN SNMID VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSNNAND2 SNMID STEER VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSNNAND3 SNB DEN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSNNAND4 SNB STEER VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSNINV1 SN SNB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSNINV2 SN SNB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSDNAND1 SDB DEN SDMID VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSDNAND2 SDMID STEERB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSDNAND3 SDB DEN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSDNAND4 SDB STEERB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSDINV1 SD SDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSDINV2 SD SDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cascoded two-unit reference diode, drawn in the units' array
XREFCAS VB VCAS REFTAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XREFDIODE REFTAIL VB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.2 l=7.5 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=2 mult=2

* Cascode bias decoupling, drawn over the units' mirrors and over their lanes
* Every steering edge charges the cascode gates of a whole side from VCAS, and their wiring in the
* array about doubles that charge, so VCAS is held here as well as in ref_mirror.
XCAPVCAS1 VSS VCAS sky130_fd_pr__cap_mim_m3_1 w=11 l=4.85 m=289 mult=289
XCAPVCAS2 VSS VCAS sky130_fd_pr__cap_mim_m3_1 w=11 l=6.9 m=289 mult=289

* Binary-weighted bits
XBIT0 VDD VSS N VB VCAS B0 SN SD dac_bit units=1 switches=1
XBIT1 VDD VSS N VB VCAS B1 SN SD dac_bit units=2 switches=1
XBIT2 VDD VSS N VB VCAS B2 SN SD dac_bit units=4 switches=1
XBIT3 VDD VSS N VB VCAS B3 SN SD dac_bit units=8 switches=1
XBIT4 VDD VSS N VB VCAS B4 SN SD dac_bit units=16 switches=1
XBIT5 VDD VSS N VB VCAS B5 SN SD dac_bit units=32 switches=2
XBIT6 VDD VSS N VB VCAS B6 SN SD dac_bit units=64 switches=4
XBIT7 VDD VSS N VB VCAS B7 SN SD dac_bit units=128 switches=8

.ends dac_sink
