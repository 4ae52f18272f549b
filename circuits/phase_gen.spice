* Phase generator
.subckt phase_gen VDD VDDL VSS CLK HS_STIM HS_RET LS_STIM LS_RET SL CHOP PRESET HSS_B HSR_B LSS LSS_B LSR LSR_B SLG SLG_B S1 S1_B S2 S2_B S3 S3_B S4 S4_B STEER DEN STB RP_B

* buffer clock on VDDL
Xp_clk_n clk_n CLK VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn_clk_n clk_n CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp_clk_p clk_p clk_n VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn_clk_p clk_p clk_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* shift clock to VDD
* Each side is read through its own fast falling node, so both phases see the same shifter delay.
Xn_up_a up_a clk_p VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn_up_b up_b clk_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp_up_a up_a up_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp_up_b up_b up_a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp_rise_a rise_a up_a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_rise_a rise_a up_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp_rise_b rise_b up_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_rise_b rise_b up_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* delay phase requests
Xp_phase1_1 phase1_1 rise_a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_phase1_1 phase1_1 rise_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp_phase1_2 phase1_2 phase1_1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_phase1_2 phase1_2 phase1_1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp_phase1_3 phase1_3 phase1_2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_phase1_3 phase1_3 phase1_2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp_phase1 phase1 phase1_3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_phase1 phase1 phase1_3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp_phase2_1 phase2_1 rise_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_phase2_1 phase2_1 rise_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp_phase2_2 phase2_2 phase2_1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_phase2_2 phase2_2 phase2_1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp_phase2_3 phase2_3 phase2_2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_phase2_3 phase2_3 phase2_2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp_phase2 phase2 phase2_3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_phase2 phase2 phase2_3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* clock the retiming flops on the falling CLK edge
Xp_flop_clk_n flop_clk_n rise_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_flop_clk_n flop_clk_n rise_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp_flop_clk flop_clk flop_clk_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_flop_clk flop_clk flop_clk_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* retime CHOP
Xn_chop_in chop_m flop_clk_n CHOP VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp_chop_in chop_m flop_clk CHOP VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp_chop_mb chop_mb chop_m VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn_chop_mb chop_mb chop_m VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp_chop_mf chop_mf chop_mb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn_chop_mf chop_mf chop_mb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xn_chop_mhold chop_m flop_clk chop_mf VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp_chop_mhold chop_m flop_clk_n chop_mf VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xn_chop_pass chop_s flop_clk chop_mb VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp_chop_pass chop_s flop_clk_n chop_mb VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp_chop_q chop_q chop_s VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_chop_q chop_q chop_s VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp_chop_sf chop_sf chop_q VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn_chop_sf chop_sf chop_q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xn_chop_shold chop_s flop_clk_n chop_sf VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp_chop_shold chop_s flop_clk chop_sf VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* retime PRESET
Xn_preset_in preset_m flop_clk_n PRESET VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp_preset_in preset_m flop_clk PRESET VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp_preset_mb preset_mb preset_m VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn_preset_mb preset_mb preset_m VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp_preset_mf preset_mf preset_mb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn_preset_mf preset_mf preset_mb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xn_preset_mhold preset_m flop_clk preset_mf VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp_preset_mhold preset_m flop_clk_n preset_mf VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xn_preset_pass preset_s flop_clk preset_mb VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp_preset_pass preset_s flop_clk_n preset_mb VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp_preset_q preset_q preset_s VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_preset_q preset_q preset_s VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp_preset_sf preset_sf preset_q VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn_preset_sf preset_sf preset_q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xn_preset_shold preset_s flop_clk_n preset_sf VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp_preset_shold preset_s flop_clk preset_sf VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* steer from the undelayed mode
Xp_preset_qn preset_qn preset_q VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_preset_qn preset_qn preset_q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp_steer_n_chop_q steer_n chop_q VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp_steer_n_preset_qn steer_n preset_qn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp_steer_n_dog_n steer_n dog_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_steer_n_chop_q steer_n_s1 chop_q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_steer_n_preset_qn steer_n_s2 preset_qn steer_n_s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_steer_n_dog_n steer_n dog_n steer_n_s2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp_STEER STEER steer_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn_STEER STEER steer_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* delay mode for the switches
* The switch decode runs behind STEER, so the DAC reaches its dump before S1 or S2 opens.
Xp_chop_d_1 chop_d_1 chop_q VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_chop_d_1 chop_d_1 chop_q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp_chop_d_2 chop_d_2 chop_d_1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_chop_d_2 chop_d_2 chop_d_1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp_chop_d_3 chop_d_3 chop_d_2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_chop_d_3 chop_d_3 chop_d_2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp_chop_d chop_d chop_d_3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_chop_d chop_d chop_d_3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp_preset_d_1 preset_d_1 preset_q VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_preset_d_1 preset_d_1 preset_q VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp_preset_d_2 preset_d_2 preset_d_1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_preset_d_2 preset_d_2 preset_d_1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp_preset_d_3 preset_d_3 preset_d_2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_preset_d_3 preset_d_3 preset_d_2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp_preset_d preset_d preset_d_3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_preset_d preset_d preset_d_3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp_chop_dn chop_dn chop_d VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_chop_dn chop_dn chop_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp_preset_dn preset_dn preset_d VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_preset_dn preset_dn preset_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* decode modes
Xp_chopping_n_chop_d chopping_n chop_d VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp_chopping_n_preset_dn chopping_n preset_dn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp_chopping_n_dog_n chopping_n dog_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_chopping_n_chop_d chopping_n_s1 chop_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_chopping_n_preset_dn chopping_n_s2 preset_dn chopping_n_s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_chopping_n_dog_n chopping_n dog_n chopping_n_s2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp_chopping chopping chopping_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_chopping chopping chopping_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp_request1_n_chopping request1_n chopping VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp_request1_n_phase1 request1_n phase1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_request1_n_chopping request1_n_s1 chopping VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_request1_n_phase1 request1_n phase1 request1_n_s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp_request1 request1 request1_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_request1 request1 request1_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp_request2_n_chopping request2_n chopping VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp_request2_n_phase2 request2_n phase2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_request2_n_chopping request2_n_s1 chopping VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_request2_n_phase2 request2_n phase2 request2_n_s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp_request2 request2 request2_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_request2 request2 request2_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp_static1_n_preset_d static1_n preset_d VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp_static1_n_chop_dn static1_n chop_dn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp_static1_n_dog_n static1_n dog_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_static1_n_preset_d static1_n_s1 preset_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_static1_n_chop_dn static1_n_s2 chop_dn static1_n_s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_static1_n_dog_n static1_n dog_n static1_n_s2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp_static1 static1 static1_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_static1 static1 static1_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp_static3_chop_d static3 chop_d VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp_static3_dog_n static3 dog_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_static3_chop_d static3_s1 chop_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_static3_dog_n static3 dog_n static3_s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp_short_mode_chop_d short_mode_s1 chop_d VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp_short_mode_preset_d short_mode preset_d short_mode_s1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_short_mode_chop_d short_mode chop_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xn_short_mode_preset_d short_mode preset_d VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp_short_mode_n short_mode_n short_mode VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_short_mode_n short_mode_n short_mode VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp_static4_short_mode_n static4 short_mode_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp_static4_dog_n static4 dog_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_static4_short_mode_n static4_s1 short_mode_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_static4_dog_n static4 dog_n static4_s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate S1, closes only after the other phase has opened
Xn_s1_off_static s1_off static1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.3333 l=0.5 ad=1.5467 as=1.5467 pd=11.2467 ps=11.2467
Xn_s1_off_guard_a s1_off S2_B s1_off_g VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xn_s1_off_guard_b s1_off_g S3_B s1_off_r VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xn_s1_off_hold s1_off S1 s1_off_r VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.6667 l=0.5 ad=0.7733 as=0.7733 pd=5.9133 ps=5.9133
Xn_s1_off_request s1_off_r request1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xp_s1_off_static s1_off_u static1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xp_s1_off_request s1_off request1 s1_off_u VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xp_s1_off_guard_a s1_off_h S2_B s1_off_u VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp_s1_off_guard_b s1_off_h S3_B s1_off_u VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp_s1_off_hold s1_off S1 s1_off_h VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp_S1 S1 s1_off VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xn_S1 S1 s1_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xp_s1_off_b s1_off_b s1_off VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn_s1_off_b s1_off_b s1_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp_S1_B S1_B s1_off_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xn_S1_B S1_B s1_off_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate S2, closes only after the other phase has opened
Xn_s2_off_static s2_off VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.3333 l=0.5 ad=1.5467 as=1.5467 pd=11.2467 ps=11.2467
Xn_s2_off_guard_a s2_off S1_B s2_off_g VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xn_s2_off_guard_b s2_off_g S4_B s2_off_r VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xn_s2_off_hold s2_off S2 s2_off_r VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.6667 l=0.5 ad=0.7733 as=0.7733 pd=5.9133 ps=5.9133
Xn_s2_off_request s2_off_r request2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xp_s2_off_static s2_off_u VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xp_s2_off_request s2_off request2 s2_off_u VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xp_s2_off_guard_a s2_off_h S1_B s2_off_u VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp_s2_off_guard_b s2_off_h S4_B s2_off_u VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp_s2_off_hold s2_off S2 s2_off_h VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp_S2 S2 s2_off VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xn_S2 S2 s2_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xp_s2_off_b s2_off_b s2_off VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn_s2_off_b s2_off_b s2_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp_S2_B S2_B s2_off_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xn_S2_B S2_B s2_off_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate S3, closes only after the other phase has opened
Xn_s3_off_static s3_off static3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.3333 l=0.5 ad=1.5467 as=1.5467 pd=11.2467 ps=11.2467
Xn_s3_off_guard_a s3_off S1_B s3_off_g VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xn_s3_off_guard_b s3_off_g S4_B s3_off_r VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xn_s3_off_hold s3_off S3 s3_off_r VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.6667 l=0.5 ad=0.7733 as=0.7733 pd=5.9133 ps=5.9133
Xn_s3_off_request s3_off_r request2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xp_s3_off_static s3_off_u static3 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xp_s3_off_request s3_off request2 s3_off_u VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xp_s3_off_guard_a s3_off_h S1_B s3_off_u VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp_s3_off_guard_b s3_off_h S4_B s3_off_u VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp_s3_off_hold s3_off S3 s3_off_h VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp_S3 S3 s3_off VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.4 l=0.5 ad=0.986 as=0.986 pd=7.38 ps=7.38
Xn_S3 S3 s3_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.7 l=0.5 ad=0.493 as=0.493 pd=3.98 ps=3.98
Xp_s3_off_b s3_off_b s3_off VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn_s3_off_b s3_off_b s3_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp_S3_B S3_B s3_off_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5.4 l=0.5 ad=1.566 as=1.566 pd=11.38 ps=11.38
Xn_S3_B S3_B s3_off_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.7 l=0.5 ad=0.783 as=0.783 pd=5.98 ps=5.98

* gate S4, closes only after the other phase has opened
Xn_s4_off_static s4_off static4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5.3333 l=0.5 ad=1.5467 as=1.5467 pd=11.2467 ps=11.2467
Xn_s4_off_guard_a s4_off S2_B s4_off_g VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xn_s4_off_guard_b s4_off_g S3_B s4_off_r VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xn_s4_off_hold s4_off S4 s4_off_r VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.6667 l=0.5 ad=0.7733 as=0.7733 pd=5.9133 ps=5.9133
Xn_s4_off_request s4_off_r request1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xp_s4_off_static s4_off_u static4 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xp_s4_off_request s4_off request1 s4_off_u VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xp_s4_off_guard_a s4_off_h S2_B s4_off_u VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp_s4_off_guard_b s4_off_h S3_B s4_off_u VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp_s4_off_hold s4_off S4 s4_off_h VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp_S4 S4 s4_off VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.4 l=0.5 ad=0.986 as=0.986 pd=7.38 ps=7.38
Xn_S4 S4 s4_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.7 l=0.5 ad=0.493 as=0.493 pd=3.98 ps=3.98
Xp_s4_off_b s4_off_b s4_off VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn_s4_off_b s4_off_b s4_off VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp_S4_B S4_B s4_off_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5.4 l=0.5 ad=1.566 as=1.566 pd=11.38 ps=11.38
Xn_S4_B S4_B s4_off_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.7 l=0.5 ad=0.783 as=0.783 pd=5.98 ps=5.98

* strobe at both CLK edges
Xp_late_a_1 late_a_1 rise_a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=3.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xn_late_a_1 late_a_1 rise_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp_late_a_2 late_a_2 late_a_1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=3.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xn_late_a_2 late_a_2 late_a_1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp_late_a late_a late_a_2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=3.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xn_late_a late_a late_a_2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp_late_b_1 late_b_1 rise_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=3.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xn_late_b_1 late_b_1 rise_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp_late_b_2 late_b_2 late_b_1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=3.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xn_late_b_2 late_b_2 late_b_1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp_late_b late_b late_b_2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=3.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xn_late_b late_b late_b_2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp_pulse_a_n_rise_a pulse_a_n rise_a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp_pulse_a_n_late_a pulse_a_n late_a VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_pulse_a_n_rise_a pulse_a_n_s1 rise_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_pulse_a_n_late_a pulse_a_n late_a pulse_a_n_s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp_pulse_b_n_rise_b pulse_b_n rise_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp_pulse_b_n_late_b pulse_b_n late_b VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_pulse_b_n_rise_b pulse_b_n_s1 rise_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_pulse_b_n_late_b pulse_b_n late_b pulse_b_n_s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp_strobe_pulse_a_n strobe pulse_a_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp_strobe_pulse_b_n strobe pulse_b_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_strobe_pulse_a_n strobe_s1 pulse_a_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_strobe_pulse_b_n strobe pulse_b_n strobe_s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp_strobe_n strobe_n strobe VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_strobe_n strobe_n strobe VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp_STB STB strobe_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_STB STB strobe_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* clock watchdog
* The timing capacitor hangs from VDD, so the watchdog powers up fired.
Xp_dog_charge_1 dog_charge_1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L for a sub-microamp charge
Xp_dog_charge_2 dog_charge_2 VSS dog_charge_1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L for a sub-microamp charge
Xp_dog_charge_3 dog_timer VSS dog_charge_2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L for a sub-microamp charge
Xdog_cap dog_timer VDD sky130_fd_pr__cap_mim_m3_1 w=12 l=12
Xn_dog_reset dog_timer strobe VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp_dog_n dog_n dog_timer VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn_dog_n dog_n dog_timer VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp_dog dog dog_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_dog dog dog_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp_DEN DEN dog VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn_DEN DEN dog VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* high-side drivers
Xp_hss_n_HS_STIM hss_n HS_STIM VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp_hss_n_dog_n hss_n dog_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_hss_n_HS_STIM hss_n_s1 HS_STIM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_hss_n_dog_n hss_n dog_n hss_n_s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp_hss hss hss_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn_hss hss hss_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp_HSS_B HSS_B hss VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xn_HSS_B HSS_B hss VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xp_hsr_n_HS_RET hsr_n_s1 HS_RET VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp_hsr_n_dog hsr_n dog hsr_n_s1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn_hsr_n_HS_RET hsr_n HS_RET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_hsr_n_dog hsr_n dog VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp_hsr hsr hsr_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn_hsr hsr hsr_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp_HSR_B HSR_B hsr VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xn_HSR_B HSR_B hsr VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* low-side LS_STIM driver
Xp_lss_n_LS_STIM lss_n LS_STIM VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp_lss_n_dog_n lss_n dog_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_lss_n_LS_STIM lss_n_s1 LS_STIM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_lss_n_dog_n lss_n dog_n lss_n_s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp_LSS LSS lss_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn_LSS LSS lss_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp_lss_p lss_p lss_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_lss_p lss_p lss_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp_LSS_B LSS_B lss_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xn_LSS_B LSS_B lss_p VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* low-side LS_RET driver
Xp_lsr_n_LS_RET lsr_n LS_RET VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp_lsr_n_dog_n lsr_n dog_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_lsr_n_LS_RET lsr_n_s1 LS_RET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_lsr_n_dog_n lsr_n dog_n lsr_n_s1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp_LSR LSR lsr_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn_LSR LSR lsr_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp_lsr_p lsr_p lsr_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_lsr_p lsr_p lsr_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp_LSR_B LSR_B lsr_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xn_LSR_B LSR_B lsr_p VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* shunt SL driver
Xp_slg_n_SL slg_n_s1 SL VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp_slg_n_dog slg_n dog slg_n_s1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn_slg_n_SL slg_n SL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_slg_n_dog slg_n dog VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp_SLG SLG slg_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn_SLG SLG slg_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp_slg_p slg_p slg_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_slg_p slg_p slg_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp_SLG_B SLG_B slg_p VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn_SLG_B SLG_B slg_p VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica switch driver
Xp_RP_B RP_B static1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_RP_B RP_B static1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends phase_gen
