* HFCS electrode driver
.subckt hfcs_driver VDD VDDL VSS IREF CLK E_STIM E_RET CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7
+ HS_STIM HS_RET LS_STIM LS_RET SL CHOP PRESET COMP_LOW

* data shifters
xshift_b0 VDD VDDL VSS CODE0 b0 level_shift
xshift_b1 VDD VDDL VSS CODE1 b1 level_shift
xshift_b2 VDD VDDL VSS CODE2 b2 level_shift
xshift_b3 VDD VDDL VSS CODE3 b3 level_shift
xshift_b4 VDD VDDL VSS CODE4 b4 level_shift
xshift_b5 VDD VDDL VSS CODE5 b5 level_shift
xshift_b6 VDD VDDL VSS CODE6 b6 level_shift
xshift_b7 VDD VDDL VSS CODE7 b7 level_shift
xshift_hs_stim VDD VDDL VSS HS_STIM hs_stim_shifted level_shift
xshift_hs_ret VDD VDDL VSS HS_RET hs_ret_shifted level_shift
xshift_ls_stim VDD VDDL VSS LS_STIM ls_stim_shifted level_shift
xshift_ls_ret VDD VDDL VSS LS_RET ls_ret_shifted level_shift
xshift_sl VDD VDDL VSS SL sl_shifted level_shift
xshift_chop VDD VDDL VSS CHOP chop_shifted level_shift
xshift_preset VDD VDDL VSS PRESET preset_shifted level_shift

* phase generator
xphase VDD VDDL VSS CLK hs_stim_shifted hs_ret_shifted ls_stim_shifted ls_ret_shifted sl_shifted
+ chop_shifted preset_shifted
+ hss_b hsr_b lss lss_b lsr lsr_b slg slg_b s1 s1_b s2 s2_b s3 s3_b s4 s4_b steer den stb rp_b phase_gen

* switch bridge and blocking capacitors
xbridge VDD VSS E_STIM E_RET x n p1 p2 hss_b hsr_b lss lss_b lsr lsr_b slg slg_b
+ s1 s1_b s2 s2_b s3 s3_b s4 s4_b rp_b hfcs_bridge

* current sink and its reference
xdac VDD VSS n vb vcas b0 b1 b2 b3 b4 b5 b6 b7 den steer dac_sink
xref VDD VSS IREF vb vcas vth ref_mirror

* compliance comparator
xcomp VDD VDDL VSS n vth vb stb COMP_LOW comply_comp

* estimated wire loads
* The bridge and the sink are drawn, so their own nets and junctions come with their extracted netlists.
* N keeps the wire between the two cells and to the comparator.
xwire_loads VSS n vth s1 s1_b s2 s2_b s3 s3_b s4 s4_b stb steer wire_estimates
.ends hfcs_driver

* Estimated wire loads
.subckt wire_estimates VSS N VTH S1 S1_B S2 S2_B S3 S3_B S4 S4_B STB STEER
cwire_n N VSS 0.15p
cwire_vth VTH VSS 0.05p
cwire_s1 S1 VSS 0.03p
cwire_s1_b S1_B VSS 0.03p
cwire_s2 S2 VSS 0.03p
cwire_s2_b S2_B VSS 0.03p
cwire_s3 S3 VSS 0.03p
cwire_s3_b S3_B VSS 0.03p
cwire_s4 S4 VSS 0.03p
cwire_s4_b S4_B VSS 0.03p
cwire_stb STB VSS 0.02p
cwire_steer STEER VSS 0.05p
.ends wire_estimates
