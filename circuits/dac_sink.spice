* Current-sink DAC

.subckt dac_bit VDD VSS N VB VCAS B DEN SN SD units=1 switches=1 kw=0.5 kf=1 cw=1 cf=1 lk=15.6 lc=1.2

* Mirror unit and fixed-gate cascode
* The mirror unit is 24 um2 at about 0.45 V overdrive to hold the carry DNL under mismatch.
* The cascode keeps its gate on VCAS, so steering takes no charge from VCAS. It is two fingers of 1 um,
* since it shares the switches' 1 um diffusion.
XMIR TAIL VB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.2 l=7.5 ad=0.928 as=0.928 pd=6.98 ps=6.98 m={units} mult={units}
XCAS DRAIN VCAS TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.195 as=0.195 pd=2.39 ps=2.39 m={2*units} mult={2*units}

* Steering switches, driven rail to rail from VDD
* The smallest switch that keeps the compliance, since its drain sits on N.
XSWN N SELN DRAIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.39 as=0.195 pd=2.78 ps=2.39 m={units} mult={units}
XSWD VDD SELD DRAIN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.39 as=0.195 pd=2.78 ps=2.39 m={units} mult={units}

* Kick cancellation, in the bit's logic row
* These gate capacitors invert when the bit's enable falls and take back the charge that the mirrors
* release onto VB as they leave triode, and the cascodes onto VCAS as their sources rise, with what the
* rising select lines couple into both. They hang on the enable, which steering leaves alone. The VB
* devices are long and narrow, because their overlap charge grows with VDD and the mirrors' release does not.
XNANDE1 ENB B MIDE VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={switches} mult={switches}
XNANDE2 MIDE DEN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={switches} mult={switches}
XNANDE3 ENB B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={switches} mult={switches}
XNANDE4 ENB DEN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={switches} mult={switches}
XKICK ENB VB ENB VSS sky130_fd_pr__nfet_g5v0d10v5 w={kw} l={lk} ad={kw*0.29} as={kw*0.29} pd={2*kw+0.58} ps={2*kw+0.58} m={kf} mult={kf}
XCANCEL ENB VCAS ENB VSS sky130_fd_pr__nfet_g5v0d10v5 w={cw} l={lc} ad={cw*0.29} as={cw*0.29} pd={2*cw+0.58} ps={2*cw+0.58} m={cf} mult={cf}

* Select N side
XNANDN1 SELNB B MIDN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={switches} mult={switches}
XNANDN2 MIDN SN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={switches} mult={switches}
XNANDN3 SELNB B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={switches} mult={switches}
XNANDN4 SELNB SN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={switches} mult={switches}
XINVN1 SELN SELNB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={switches} mult={switches}
XINVN2 SELN SELNB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={switches} mult={switches}

* Select dump side
XNANDD1 SELDB B MIDD VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={switches} mult={switches}
XNANDD2 MIDD SD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={switches} mult={switches}
XNANDD3 SELDB B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={switches} mult={switches}
XNANDD4 SELDB SD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={switches} mult={switches}
XINVD1 SELD SELDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={switches} mult={switches}
XINVD2 SELD SELDB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={switches} mult={switches}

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

* Steering kick cancellation
* Each steering edge reaches VB and VCAS through the drawn sink: N falls about 1.4 V into a phase, and the
* select lines, the cascodes' drains and N couple into the bias lines (extracted sink, full scale: about 80 fC
* into VB and 0.5 pC into VCAS each edge). These gate capacitors hang on SN, which rises as the sink steers
* into N; their channels vanish then and give that charge back, and form again when SN falls. They are sized
* at full scale, so at low codes they over-cancel the select lines' share.
XSTEERK SN VB SN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=14 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTEERC SN VCAS SN VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Cascoded two-unit reference diode, drawn in the units' array
XREFCAS VB VCAS REFTAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XREFDIODE REFTAIL VB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.2 l=7.5 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=2 mult=2

* Cascode bias decoupling, drawn over the units' mirrors and over their lanes
* At the pre-set the cascodes' drains follow N down from VDD to the phase's level, about 1.4 V, which their
* overlap and the lanes under these plates couple into VCAS.
XCAPVCAS1 VSS VCAS sky130_fd_pr__cap_mim_m3_1 w=11 l=4.85 m=289 mult=289
XCAPVCAS2 VSS VCAS sky130_fd_pr__cap_mim_m3_1 w=11 l=4.9 m=289 mult=289

* Binary-weighted bits
XBIT0 VDD VSS N VB VCAS B0 DEN SN SD dac_bit units=1 switches=1 kw=0.5 kf=1 cw=2 cf=1
XBIT1 VDD VSS N VB VCAS B1 DEN SN SD dac_bit units=2 switches=1 kw=1 kf=1 cw=4 cf=1
XBIT2 VDD VSS N VB VCAS B2 DEN SN SD dac_bit units=4 switches=1 kw=2 kf=1 cw=8 cf=1
XBIT3 VDD VSS N VB VCAS B3 DEN SN SD dac_bit units=8 switches=1 kw=4 kf=1 cw=16 cf=1
XBIT4 VDD VSS N VB VCAS B4 DEN SN SD dac_bit units=16 switches=1 kw=8 kf=1 cw=16 cf=2
XBIT5 VDD VSS N VB VCAS B5 DEN SN SD dac_bit units=32 switches=2 kw=16 kf=1 cw=16 cf=4
XBIT6 VDD VSS N VB VCAS B6 DEN SN SD dac_bit units=64 switches=4 kw=16 kf=2 cw=16 cf=8
XBIT7 VDD VSS N VB VCAS B7 DEN SN SD dac_bit units=128 switches=8 kw=16 kf=4 cw=16 cf=16

.ends dac_sink
