* Phase generator

* Inverter
.subckt phase_inv IN OUT VDD VSS wn=0.5 wp=1 l=0.5
XN OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XP OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends phase_inv

* Inverter with a slow rise, for gates that must open softly
.subckt phase_inv_soft IN OUT VDD VSS wn=1 wp=1 lp=2
XN OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XP OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={lp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends phase_inv_soft

* Two-input NAND
.subckt phase_nand2 A B OUT VDD VSS wn=1 wp=1
XNA OUT A MID VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XNB MID B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XPA OUT A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XPB OUT B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends phase_nand2

* Three-input NAND
.subckt phase_nand3 A B C OUT VDD VSS wn=1.5 wp=1
XNA OUT A MIDA VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XNB MIDA B MIDB VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XNC MIDB C VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XPA OUT A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XPB OUT B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XPC OUT C VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends phase_nand3

* Two-input NOR
.subckt phase_nor2 A B OUT VDD VSS wn=0.5 wp=2
XNA OUT A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XNB OUT B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XPA MID A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XPB OUT B MID VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends phase_nor2

* Flip-flop, rising CK, reset (R high, RN low) clears Q
* The reset reaches both latches, so Q stays low when R falls while CK is high.
.subckt phase_flop D CK CKB R RN Q VDD VSS
XINN D CKB M VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XINP D CK M VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMASTER M RN MB VDD VSS phase_nand2 wn=1 wp=0.5
XMFBN1 MFN MB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMFBN2 M CK MFN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMFBP1 MFP MB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMFBP2 M CKB MFP VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPASSN MB CK S VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPASSP MB CKB S VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSLAVE S R Q VDD VSS phase_nor2 wn=0.5 wp=1
XSFBN1 SFN Q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSFBN2 S CKB SFN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSFBP1 SFP Q VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSFBP2 S CK SFP VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends phase_flop

* Interlock, OUT falls when REQ and both guards are high, then holds while REQ stays
.subckt phase_interlock REQ A B HOLD OUT VDD VSS wn=2 wp=2
XNH OUT HOLD MID VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XNA OUT A GUARD VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XNB GUARD B MID VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XNR MID REQ VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XPR OUT REQ VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XPH UP HOLD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XPA OUT A UP VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XPB OUT B UP VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends phase_interlock

* Interlock with a bypass, guard A and either B or C
.subckt phase_interlock_bypass REQ A B C HOLD OUT VDD VSS wn=2 wp=2
XNH OUT HOLD MID VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XNA OUT A GUARD VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XNB GUARD B MID VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XNC GUARD C MID VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR MID REQ VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XPR OUT REQ VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XPH UP HOLD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XPA OUT A UP VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XPB BYPASS B UP VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XPC OUT C BYPASS VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends phase_interlock_bypass

* Interlock with an override, guards A and B both, or C alone
.subckt phase_interlock_override REQ A B C HOLD OUT VDD VSS wn=2 wp=2
XNH OUT HOLD MID VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XNA OUT A GUARD VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XNB GUARD B MID VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XNC OUT C MID VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNR MID REQ VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={wn} l=0.5 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XPR OUT REQ VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XPH UP HOLD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XPC GUARDED C UP VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XPA OUT A GUARDED VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XPB OUT B GUARDED VDD sky130_fd_pr__pfet_g5v0d10v5 w={wp} l=0.5 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends phase_interlock_override

* Clock shifter from VDDL to VDD, each output falls fast on its own CLK edge
.subckt phase_clock_shift CLK UP_A UP_B VDD VDDL VSS
XINVN1 CLK_N CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVP1 CLK_N CLK VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XINVN2 CLK_P CLK_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINVP2 CLK_P CLK_N VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* The pull-downs see only VDDL of overdrive, so they are ten times the pull-ups.
XDOWNA UP_A CLK_P VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDOWNB UP_B CLK_N VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUPA UP_A UP_B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XUPB UP_B UP_A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends phase_clock_shift

* Clock watchdog, DOG rises when no KICK has come for about 1 us
.subckt phase_watchdog KICK DOG VDD VSS
* Three long PMOS in series charge the timer with a fraction of a microampere.
XCHARGE1 CHARGE1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCHARGE2 CHARGE2 VSS CHARGE1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCHARGE3 TIMER VSS CHARGE2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The timing capacitor hangs from VDD, so the watchdog powers up fired.
XTIMING TIMER VDD sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XKICK TIMER KICK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSENSE TIMER DOG_N VDD VSS phase_inv wn=0.84 wp=0.84
XOUT DOG_N DOG VDD VSS phase_inv wn=0.5 wp=1
.ends phase_watchdog

.subckt phase_gen VDD VDDL VSS CLK HS_STIM HS_RET LS_STIM LS_RET SL CHOP PRESET HSS_B HSR_B LSS LSS_B LSR LSR_B SLG SLG_B S1 S1_B S2 S2_B S3 S3_B S4 S4_B STEER DEN STB RP_B

* shift the clock up
* PHI1 rises fast at the rising CLK edge and PHI2 at the falling one, while each falls slowly.
* Every switch therefore gets its closing request early, and the interlocks set the dead time.
Xshift CLK up_a up_b VDD VDDL VSS phase_clock_shift
Xphi1 up_a phi1 VDD VSS phase_inv wn=1 wp=2
Xphi2 up_b phi2 VDD VSS phase_inv wn=1 wp=2

* clock the mode register after PHI1 has fallen
Xck phi1 ck VDD VSS phase_inv wn=1 wp=2
Xckb ck ckb VDD VSS phase_inv wn=1 wp=2

* decode the requested mode
* CHOP PRESET: 00 hold, or S2 alone with a low side requested; 01 pre-set, or S2 alone without one;
* 10 chopping; 11 S2 alone with the sink steered to its dump, which ends a phase. The hold closes RP,
* S2, S3 and S4, so X, P1, P2 and N rest at VDD through the replica between phases, and the pre-set
* adds the sink on N. Chopping stops as the sink leaves, because every edge with X near VDD would
* kick X, P1 and P2 about 0.3 V over VDD.
Xchop_n CHOP chop_n VDD VSS phase_inv
Xpreset_n PRESET preset_n VDD VSS phase_inv
Xlow_n LS_STIM LS_RET low_n VDD VSS phase_nor2
Xpreset_only_n PRESET chop_n preset_only_n VDD VSS phase_nand2
Xpreset_d preset_only_n low_n preset_d VDD VSS phase_nor2
Xpreset_dn preset_d preset_dn VDD VSS phase_inv
Xrun_d chop_n PRESET run_d VDD VSS phase_nor2
Xidle_d CHOP PRESET idle_d VDD VSS phase_nor2
Xshort_dn idle_d low_n short_dn VDD VSS phase_nand2
Xshort_d short_dn short_d VDD VSS phase_inv
Xreplica_dn short_d preset_d replica_dn VDD VSS phase_nor2
Xlow low_n low VDD VSS phase_inv
Xopen_d CHOP low open_d VDD VSS phase_nor2
Xrp_dn open_d preset_d rp_dn VDD VSS phase_nor2
Xsteer_chop CHOP preset_n steer_chop VDD VSS phase_nand2
Xsteer_d steer_chop preset_dn steer_d VDD VSS phase_nand2
Xlss_dn LS_STIM preset_only_n lss_dn VDD VSS phase_nand2
Xlss_d lss_dn lss_d VDD VSS phase_inv
Xlsr_dn LS_RET preset_only_n lsr_dn VDD VSS phase_nand2
Xlsr_d lsr_dn lsr_d VDD VSS phase_inv
Xsl_dn SL sl_dn VDD VSS phase_inv

* hold the mode register cleared until two clock edges after the watchdog releases
* A single edge, such as VDDL coming up with CLK absent, leaves the bridge in discharge.
Xrelease1 VDD ck ckb dog_late dog_late_n release1 VDD VSS phase_flop
Xrelease2 release1 ck ckb dog_late dog_late_n release2 VDD VSS phase_flop
Xmode_reset release2 mode_reset VDD VSS phase_inv wn=1 wp=2

* register the mode at the falling CLK edge
* Flops that must come out of reset set hold their inverse.
Xrun_mode run_d ck ckb mode_reset release2 run VDD VSS phase_flop
Xreplica_mode replica_dn ck ckb mode_reset release2 replica_n VDD VSS phase_flop
Xrp_mode rp_dn ck ckb mode_reset release2 rp_n VDD VSS phase_flop
Xsteer_mode steer_d ck ckb mode_reset release2 steer_mode VDD VSS phase_flop
Xlss_mode lss_d ck ckb mode_reset release2 lss_request VDD VSS phase_flop
Xlsr_mode lsr_d ck ckb mode_reset release2 lsr_request VDD VSS phase_flop
Xsl_mode sl_dn ck ckb mode_reset release2 sl_n VDD VSS phase_flop
Xsl_request sl_n sl_request VDD VSS phase_inv

* request the capacitor switches
Xrun1_n run phi1 run1_n VDD VSS phase_nand2
Xrun2_n run phi2 run2_n VDD VSS phase_nand2
* Sized as the NAND of the other requests, so both phases see the same delay.
Xrequest1 run1_n request1 VDD VSS phase_inv wn=0.5 wp=1
* S2 stays closed whenever the bridge is not chopping, so N is never left alone. S1_P opening with N
* near VDD would kick N about 0.3 V above X. The last edge of a phase is a falling one, where PHI2
* already holds the request before RUN falls, so S2 closes there as in chopping and never glitches.
Xrequest2 run2_n run request2 VDD VSS phase_nand2
* Outside chopping S3 and S4 are asked for only while both low sides are open (R14): when the watchdog
* clears the register with S2 open, S2 and S4 are asked for at once, and S4 would otherwise close through
* its interlock before LS_RET has opened.
Xreplica replica_n replica VDD VSS phase_inv
Xlow_off low_on low_off VDD VSS phase_inv
Xbypass_n replica low_off bypass_n VDD VSS phase_nand2
Xrequest3 run2_n bypass_n request3 VDD VSS phase_nand2
Xrequest4 run1_n bypass_n request4 VDD VSS phase_nand2

* bypass outside chopping
* S2, S3 and S4 may join N to X only while both low sides are open, and S4 may then close beside S2.
* The NAND trips high, because the low sides' PMOS gates rise slowly and must be near VDD first.
Xlow_on LSS_B LSR_B low_on VDD VSS phase_nand2 wn=0.42 wp=4
Xidle run low_on idle VDD VSS phase_nor2

* interlock the capacitor switches on the other phase's gates
Xon1 request1 S2_B S3_B S1 on1_n VDD VSS phase_interlock wn=5 wp=3
Xon2 request2 S1_B S4_B idle S2 on2_n VDD VSS phase_interlock_bypass wn=5 wp=3
Xon3 request3 S1_B S4_B idle S3 on3_n VDD VSS phase_interlock_bypass wn=5 wp=3
Xon4 request4 S2_B S3_B idle S4 on4_n VDD VSS phase_interlock_override wn=5 wp=3

* drive the capacitor switches
Xs1 on1_n S1 VDD VSS phase_inv wn=9 wp=18
Xs1_on on1_n s1_on VDD VSS phase_inv wn=5 wp=10
Xs1_b s1_on S1_B VDD VSS phase_inv wn=18 wp=36
Xs2 on2_n S2 VDD VSS phase_inv wn=9 wp=18
Xs2_on on2_n s2_on VDD VSS phase_inv wn=5 wp=10
Xs2_b s2_on S2_B VDD VSS phase_inv wn=18 wp=36
Xs3 on3_n S3 VDD VSS phase_inv wn=10 wp=20
Xs3_on on3_n s3_on VDD VSS phase_inv wn=3.5 wp=7
Xs3_b s3_on S3_B VDD VSS phase_inv wn=11 wp=22
Xs4 on4_n S4 VDD VSS phase_inv wn=10 wp=20
Xs4_on on4_n s4_on VDD VSS phase_inv wn=3.5 wp=7
Xs4_b s4_on S4_B VDD VSS phase_inv wn=11 wp=22

* interlock the low sides
* A low side closes only while neither capacitor joins N straight to X (S1 with S3, S2 with S4).
* At a phase's first edge it therefore waits for S4 to open.
Xdirect24_n S2_B S4_B direct24_n VDD VSS phase_nor2
Xdirect24 direct24_n no_direct24 VDD VSS phase_inv
Xonls lss_request no_direct24 S1_B S3_B LSS onls_n VDD VSS phase_interlock_bypass wn=1 wp=1
Xonlr lsr_request no_direct24 S1_B S3_B LSR onlr_n VDD VSS phase_interlock_bypass wn=1 wp=1

* drive the low sides
* The PMOS gates rise slowly, so that a switch opened with its nodes near VDD lets its channel charge
* go back through the channel rather than kick the floating pin or X over VDD.
Xlss_gate onls_n LSS VDD VSS phase_inv wn=6 wp=12
Xlss_on onls_n lss_on VDD VSS phase_inv wn=1.5 wp=3
Xlss_b lss_on LSS_B VDD VSS phase_inv_soft wn=6 wp=1 lp=2 $ slow PMOS turn-off
Xlsr_gate onlr_n LSR VDD VSS phase_inv wn=6 wp=12
Xlsr_on onlr_n lsr_on VDD VSS phase_inv wn=1.5 wp=3
Xlsr_b lsr_on LSR_B VDD VSS phase_inv_soft wn=6 wp=1 lp=2 $ slow PMOS turn-off

* replica switch, closed in the pre-set and whenever no low side is requested outside chopping
* RP closes a cycle before S3 and S4, as the low side opens, so that X never floats over VDD.
Xrp_on rp_n rp_on VDD VSS phase_inv wn=0.5 wp=1
Xrp rp_on RP_B VDD VSS phase_inv wn=1 wp=2

* electrode short, closed only with both low sides open
Xslg_n sl_request LSS_B LSR_B slg_n VDD VSS phase_nand3
Xslg slg_n SLG VDD VSS phase_inv wn=1 wp=2
Xslg_on slg_n slg_on VDD VSS phase_inv wn=1 wp=2
Xslg_b slg_on SLG_B VDD VSS phase_inv wn=2 wp=4

* high sides, HS_RET only with LS_RET open, HS_RET alone while the register is cleared
Xhss_n HS_STIM release2 hss_n VDD VSS phase_nand2
Xhss hss_n hss VDD VSS phase_inv wn=1.5 wp=3
Xhss_b hss HSS_B VDD VSS phase_inv_soft wn=5 wp=1 lp=2 $ slow turn-off
Xhs_ret_n HS_RET hs_ret_n VDD VSS phase_inv
Xhsr_request hs_ret_n release2 hsr_request VDD VSS phase_nand2
Xhsr_n hsr_request LSR_B hsr_n VDD VSS phase_nand2
Xhsr hsr_n hsr VDD VSS phase_inv wn=1.5 wp=3
Xhsr_b hsr HSR_B VDD VSS phase_inv_soft wn=5 wp=1 lp=2 $ slow turn-off

* sink enable and steering, both dropped at once by the watchdog
Xsteer_n steer_mode steer_mode_n VDD VSS phase_inv
Xsteer_out steer_mode_n dog STEER VDD VSS phase_nor2 wn=1 wp=4
Xden_out sl_request dog DEN VDD VSS phase_nor2 wn=1 wp=4

* strobe the comparator at both CLK edges, ahead of the switches
* Long-L inverters set the strobe width to about 3 ns.
Xlate1_1 phi1 late1_1 VDD VSS phase_inv wn=0.42 wp=0.42 l=3.2
Xlate1_2 late1_1 late1_2 VDD VSS phase_inv wn=0.42 wp=0.42 l=3.2
Xlate1_n late1_2 late1_n VDD VSS phase_inv wn=0.42 wp=0.42 l=3.2
Xlate2_1 phi2 late2_1 VDD VSS phase_inv wn=0.42 wp=0.42 l=3.2
Xlate2_2 late2_1 late2_2 VDD VSS phase_inv wn=0.42 wp=0.42 l=3.2
Xlate2_n late2_2 late2_n VDD VSS phase_inv wn=0.42 wp=0.42 l=3.2
Xpulse1_n phi1 late1_n pulse1_n VDD VSS phase_nand2
Xpulse2_n phi2 late2_n pulse2_n VDD VSS phase_nand2
Xstb_out pulse1_n pulse2_n STB VDD VSS phase_nand2 wn=2 wp=2

* watchdog, kicked by every strobe
* The mode register is cleared 18 to 31 ns after the sink has been steered away, so N is empty before S1 and S2 open.
Xdog STB dog VDD VSS phase_watchdog
Xdog_delay dog dog_delay VDD VSS phase_inv wn=0.42 wp=0.42 l=12 $ long L for the delay behind STEER
Xdog_late dog_delay dog_late VDD VSS phase_inv wn=0.42 wp=0.42 l=12 $ long L for the delay behind STEER
Xdog_late_n dog_late dog_late_n VDD VSS phase_inv

.ends phase_gen
