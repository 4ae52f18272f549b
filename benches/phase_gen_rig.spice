* Phase generator with its loads
.include circuits/phase_gen.spice
.include circuits/level_shift.spice
.include circuits/hfcs_bridge.spice
.include circuits/dac_sink.spice
.include circuits/ref_mirror.spice
.include circuits/comply_comp.spice
.include circuits/hfcs_driver.spice
.param vdd=3.6 vddl=1.8

* supplies, VDDL absent until 250 ns
* VDD stands from the start, since the reference takes microseconds to settle from a cold start.
Vdd vdd 0 {vdd}
Vddl vddl 0 pwl(0 0 250n 0 270n {vddl})
Vrail rail 0 {vdd}

* reference current with its source resistance
Ireference vdd iref 7.843u
Rreference vdd iref 100meg

* clock from 400 ns, stopped low after the falling edge at 2850 ns
Vclock clock_free 0 pulse(0 {vddl} 400n 0.3n 0.3n 49.7n 100n)
Bclock clock_source 0 v = v(clock_free) * (time < 2860n ? 1 : 0)
Rclock clock_source clk 100

* controller outputs, each moving 1 ns after a rising CLK edge
* discharge; rest from 500 ns; cathodic pre-set 1400, chopping 1500, tail 2000, hold 2100, open 2200;
* rest 2300, swap 2400, anodic pre-set 2500, chopping 2600 until the clock stops
Vhs_ret hs_ret_source 0 pwl(0 {vddl} 2401n {vddl} 2401.3n 0)
Vsl sl_source 0 pwl(0 {vddl} 501n {vddl} 501.3n 0)
Vls_stim ls_stim_source 0 pwl(0 0 1401n 0 1401.3n {vddl} 2201n {vddl} 2201.3n 0)
Vhs_stim hs_stim_source 0 pwl(0 0 2501n 0 2501.3n {vddl})
Vls_ret ls_ret_source 0 pwl(0 0 2501n 0 2501.3n {vddl})
Vchop chop_source 0 pwl(0 0 1501n 0 1501.3n {vddl} 2101n {vddl} 2101.3n 0 2601n 0 2601.3n {vddl})
Vpreset preset_source 0 pwl(0 0 1401n 0 1401.3n {vddl} 1501n {vddl} 1501.3n 0
+ 2001n 0 2001.3n {vddl} 2101n {vddl} 2101.3n 0 2201n 0 2201.3n {vddl} 2301n {vddl} 2301.3n 0
+ 2501n 0 2501.3n {vddl} 2601n {vddl} 2601.3n 0)
Rhs_ret hs_ret_source hs_ret_low 1k
Rsl sl_source sl_low 1k
Rls_stim ls_stim_source ls_stim_low 1k
Rhs_stim hs_stim_source hs_stim_low 1k
Rls_ret ls_ret_source ls_ret_low 1k
Rchop chop_source chop_low 1k
Rpreset preset_source preset_low 1k

* control shifters
Xshift_hs_stim vdd vddl 0 hs_stim_low hs_stim level_shift
Xshift_hs_ret vdd vddl 0 hs_ret_low hs_ret level_shift
Xshift_ls_stim vdd vddl 0 ls_stim_low ls_stim level_shift
Xshift_ls_ret vdd vddl 0 ls_ret_low ls_ret level_shift
Xshift_sl vdd vddl 0 sl_low sl level_shift
Xshift_chop vdd vddl 0 chop_low chop level_shift
Xshift_preset vdd vddl 0 preset_low preset level_shift

Xphase vdd vddl 0 clk hs_stim hs_ret ls_stim ls_ret sl chop preset
+ hss_b hsr_b lss lss_b lsr lsr_b slg slg_b s1 s1_b s2 s2_b s3 s3_b s4 s4_b steer den stb rp_b phase_gen

* bridge, sink at full scale, reference and comparator as the loads
* Vsink_meter reads the sink's current.
Xbridge vdd 0 e_stim e_ret x n p1 p2 hss_b hsr_b lss lss_b lsr lsr_b slg slg_b
+ s1 s1_b s2 s2_b s3 s3_b s4 s4_b rp_b hfcs_bridge
Vsink_meter n n_sink 0
Rcode vdd code 1k
Xdac vdd 0 n_sink vb vcas code code code code code code code code den steer dac_sink
Xref vdd 0 iref vb vcas vth ref_mirror
Xcomp vdd vddl 0 n vth vb stb comp_low comply_comp

* electrode load and pins
Rload e_ret load_mid 1k
Cload load_mid e_stim 1u
Cpin_stim e_stim 0 1p
Cpin_ret e_ret 0 1p

* estimated wire loads of the top level
xwire_loads 0 n vth s1 s1_b s2 s2_b s3 s3_b s4 s4_b stb steer wire_estimates

.tran 1n 4.6u
