* Whole-driver rig

* Relax the relative tolerance to 3e-3 and use KLU, because the whole-driver decks are slow (design notes).
.options reltol=3e-3 klu
* Give every node 1 TOhm to ground, since an unselected sink unit's tail and cascode drain have no other
* DC path and the operating point failed at tt without it (design notes).
.options rshunt=1e12

* supplies
* A power-up run starts VDD at supply_from of its value and VDDL at logic_from of its own, and brings them
* up by supply_ramp and logic_on. VDDL can be lost at vddl_off.
.param vdd=3.6 vddl=1.8 rload=1k duty=0.5 clock_stop=1 clock_hold=0 vddl_off=1
.param supply_from=1 supply_ramp=1n logic_from=1 logic_on=1n
vsupply vdd 0 pwl(0 {supply_from * vdd} {supply_ramp} {vdd})
vlogic vddl 0 pwl(0 {logic_from * vddl} {logic_on} {logic_from * vddl} {logic_on + 10n} {vddl} {vddl_off} {vddl}
+ {vddl_off + 10n} 0)

* reference current with its source resistance
* The source needs 0.2 V under VDD, as a mirror on VDD would. While VCAS is still low after power-up,
* nothing else stops IREF, and an ideal source charged it to hundreds of volts.
breference vdd iref i = 7.843u * min(1, max(0, (v(vdd) - v(iref)) / 0.2))
rreference vdd iref 100meg

* bench clock, exactly 50% at the 50% level unless duty is set
* The clock starts at clock_start and can be stopped at clock_stop for the watchdog runs, low or, with
* clock_hold=1, high.
.param clock_start=50n
vclock clock_free 0 pulse(0 {vddl} {clock_start} 0.3n 0.3n {duty * 100n - 0.3n} 100n)
bclock clock_source 0 v = time < {clock_stop} ? v(clock_free) : {clock_hold * vddl}
rclock clock_source clk 100

* reset released at reset_release, and asserted again at reset_at for the single-fault runs
.param reset_release=200n reset_at=1
vreset reset_source 0 pwl(0 0 {reset_release} 0 {reset_release + 0.3n} {vddl} {reset_at} {vddl} {reset_at + 0.3n} 0)
rreset reset_source rst_n 1k

* host code through its source resistance, full scale unless code is set
.param code=255
vhost7 host7_source 0 {vddl * (floor(code / 128) - 2 * floor(code / 256))}
vhost6 host6_source 0 {vddl * (floor(code / 64) - 2 * floor(code / 128))}
vhost5 host5_source 0 {vddl * (floor(code / 32) - 2 * floor(code / 64))}
vhost4 host4_source 0 {vddl * (floor(code / 16) - 2 * floor(code / 32))}
vhost3 host3_source 0 {vddl * (floor(code / 8) - 2 * floor(code / 16))}
vhost2 host2_source 0 {vddl * (floor(code / 4) - 2 * floor(code / 8))}
vhost1 host1_source 0 {vddl * (floor(code / 2) - 2 * floor(code / 4))}
vhost0 host0_source 0 {vddl * (floor(code / 1) - 2 * floor(code / 2))}
rhost7 host7_source host7 1k
rhost6 host6_source host6 1k
rhost5 host5_source host5 1k
rhost4 host4_source host4 1k
rhost3 host3_source host3 1k
rhost2 host2_source host2 1k
rhost1 host1_source host1 1k
rhost0 host0_source host0 1k

* test request, none unless test_at falls inside the run
.param test_at=1
vtest test_source 0 pwl(0 0 {test_at} 0 {test_at + 0.3n} {vddl})
rtest test_source test 1k

* driver under test
xdut vdd vddl 0 iref clk e_stim e_ret code0 code1 code2 code3 code4 code5 code6 code7
+ hs_stim hs_ret ls_stim ls_ret sl chop preset comp_low hfcs_driver

* electrode load and pins
.param cpin=1p
rload e_ret load_mid {rload}
cload load_mid e_stim 1u
cpin_stim e_stim 0 {cpin}
cpin_ret e_ret 0 {cpin}

* controller in Icarus
* The thresholds of the input bridge are equal because an unknown band between them gives Icarus two posedges per clock edge.
.model logic_in adc_bridge in_low={vddl/2} in_high={vddl/2}
.model logic_out dac_bridge out_low=0 out_high={vddl} t_rise=0.3n t_fall=0.3n
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/drv_ctrl"]
ainputs [clk rst_n phase1 phase0 host7 host6 host5 host4 host3 host2 host1 host0 test comp_low]
+ [d_clk d_rst_n d_phase1 d_phase0 d_host7 d_host6 d_host5 d_host4 d_host3 d_host2 d_host1 d_host0 d_test d_comp_low] logic_in
actrl [d_clk d_rst_n d_phase1 d_phase0 d_host7 d_host6 d_host5 d_host4 d_host3 d_host2 d_host1 d_host0 d_test d_comp_low]
+ [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_hs_stim d_hs_ret d_ls_stim d_ls_ret d_sl d_chop d_preset
+ d_comply_err d_test_done d_test_open] controller
aoutputs [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_hs_stim d_hs_ret d_ls_stim d_ls_ret d_sl d_chop d_preset
+ d_comply_err d_test_done d_test_open]
+ [pre7 pre6 pre5 pre4 pre3 pre2 pre1 pre0 pre_hs_stim pre_hs_ret pre_ls_stim pre_ls_ret pre_sl pre_chop pre_preset
+ comply_err test_done test_open] logic_out

* controller output buffers
xbuffer7 pre7 0 0 vddl vddl code7 sky130_fd_sc_hd__buf_2
xbuffer6 pre6 0 0 vddl vddl code6 sky130_fd_sc_hd__buf_2
xbuffer5 pre5 0 0 vddl vddl code5 sky130_fd_sc_hd__buf_2
xbuffer4 pre4 0 0 vddl vddl code4 sky130_fd_sc_hd__buf_2
xbuffer3 pre3 0 0 vddl vddl code3 sky130_fd_sc_hd__buf_2
xbuffer2 pre2 0 0 vddl vddl code2 sky130_fd_sc_hd__buf_2
xbuffer1 pre1 0 0 vddl vddl code1 sky130_fd_sc_hd__buf_2
xbuffer0 pre0 0 0 vddl vddl code0 sky130_fd_sc_hd__buf_2
xbuffer_hs_stim pre_hs_stim 0 0 vddl vddl hs_stim sky130_fd_sc_hd__buf_2
xbuffer_hs_ret pre_hs_ret 0 0 vddl vddl hs_ret sky130_fd_sc_hd__buf_2
xbuffer_ls_stim pre_ls_stim 0 0 vddl vddl ls_stim sky130_fd_sc_hd__buf_2
xbuffer_ls_ret pre_ls_ret 0 0 vddl vddl ls_ret sky130_fd_sc_hd__buf_2
xbuffer_sl pre_sl 0 0 vddl vddl sl sky130_fd_sc_hd__buf_2
xbuffer_chop pre_chop 0 0 vddl vddl chop sky130_fd_sc_hd__buf_2
xbuffer_preset pre_preset 0 0 vddl vddl preset sky130_fd_sc_hd__buf_2
