* First edge of a cathodic phase
.include circuits/hfcs_driver.spice

.param vdd=3.6 vddl=1.8 rload=1k
.csparam vdd={vdd}
.csparam rload={rload}

* timeline: SL opens at tsl, the pre-set starts at tpre, the first falling CLK edge is at tf
* gap is the wait of a closing gate behind the opening one, ls_shift moves the low side against that,
* and rp_lag is the opening of RP behind the low side
.param tsl=20n tpre=200n tf=300n half=50n edge=0.4n gap=0.6n ls_shift=0 rp_lag=0 rgate=200
.csparam tf={tf}
.csparam half={half}

* supply and reference current
vsupply vdd 0 {vdd}
ireference vdd iref 7.843u
rreference vdd iref 100meg

* sink and reference, full scale
xdac vdd 0 n_sink vb vcas code code code code code code code code den steer dac_sink
xref vdd 0 iref vb vcas vth ref_mirror
vsink n n_sink 0
vcode code_source 0 {vdd}
rcode code_source code 1k
vden den_source 0 {vdd}
rden den_source den 500
vsteer steer_source 0 dc {vdd} pwl(0 0 {tpre} 0 {tpre+edge} {vdd})
rsteer steer_source steer 500

* bridge and its estimated loads
xbridge vdd 0 e_stim e_ret x n p1 p2 hss_b hsr_b lss lss_b lsr lsr_b slg slg_b
+ s1 s1_b s2 s2_b s3 s3_b s4 s4_b rp_b hfcs_bridge
xwire_loads 0 n vth s1 s1_b s2 s2_b s3 s3_b s4 s4_b 0 steer wire_estimates
xbridge_loads 0 x p1 p2 e_stim e_ret bridge_estimates

* electrode load and pins
* The leak puts the pins at E_RET in the operating point of the capacitance check, and is too weak to matter in the run.
rload e_ret load_mid {rload}
cload load_mid e_stim 1u
rleak load_mid e_stim 100meg
cpin_stim e_stim 0 1p
cpin_ret e_ret 0 1p

* static gates of a cathodic phase: HS_RET on, HS_STIM and LS_RET off
vhss_b hss_b_source 0 {vdd}
rhss_b hss_b_source hss_b {rgate}
vhsr_b hsr_b_source 0 0
rhsr_b hsr_b_source hsr_b {rgate}
vlsr lsr_source 0 0
rlsr lsr_source lsr {rgate}
vlsr_b lsr_b_source 0 {vdd}
rlsr_b lsr_b_source lsr_b {rgate}

* SL opens at tsl, LS_STIM closes at the first edge once S4 is off
vslg slg_source 0 dc 0 pwl(0 {vdd} {tsl} {vdd} {tsl+edge} 0)
rslg slg_source slg {rgate}
vslg_b slg_b_source 0 dc {vdd} pwl(0 0 {tsl} 0 {tsl+edge} {vdd})
rslg_b slg_b_source slg_b {rgate}
vlss lss_source 0 dc 0 pwl(0 0 {tf+gap+ls_shift} 0 {tf+gap+ls_shift+edge} {vdd})
rlss lss_source lss {rgate}
vlss_b lss_b_source 0 dc {vdd} pwl(0 {vdd} {tf+gap+ls_shift} {vdd} {tf+gap+ls_shift+edge} 0)
rlss_b lss_b_source lss_b {rgate}

* RP holds X through the hold and the pre-set and opens rp_lag after the low side closes
vrp_b rp_b_source 0 dc 0 pwl(0 0 {tf+gap+ls_shift+rp_lag} 0 {tf+gap+ls_shift+rp_lag+edge} {vdd})
rrp_b rp_b_source rp_b {rgate}

* S2, S3 and S4 hold the bridge and carry the pre-set, S4 opens at the first edge, then S2 and S3
* conduct in phase 2 (CLK low) from tf on and S1 and S4 in phase 1 (CLK high) from tf+half on
* Each PWL repeats its last 100 ns, one clock period.
vs1 s1_source 0 dc 0 pwl(0 0 {tf+half+gap} 0 {tf+half+gap+edge} {vdd} {tf+2*half} {vdd} {tf+2*half+edge} 0
+ {tf+3*half+gap} 0) r={tf+half+gap}
rs1 s1_source s1 {rgate}
vs1_b s1_b_source 0 dc {vdd} pwl(0 {vdd} {tf+half+gap} {vdd} {tf+half+gap+edge} 0 {tf+2*half} 0
+ {tf+2*half+edge} {vdd} {tf+3*half+gap} {vdd}) r={tf+half+gap}
rs1_b s1_b_source s1_b {rgate}
vs4 s4_source 0 dc {vdd} pwl(0 {vdd} {tf} {vdd} {tf+edge} 0
+ {tf+half+gap} 0 {tf+half+gap+edge} {vdd} {tf+2*half} {vdd} {tf+2*half+edge} 0 {tf+3*half+gap} 0) r={tf+half+gap}
rs4 s4_source s4 {rgate}
vs4_b s4_b_source 0 dc 0 pwl(0 0 {tf} 0 {tf+edge} {vdd}
+ {tf+half+gap} {vdd} {tf+half+gap+edge} 0 {tf+2*half} 0 {tf+2*half+edge} {vdd} {tf+3*half+gap} {vdd}) r={tf+half+gap}
rs4_b s4_b_source s4_b {rgate}
vs2 s2_source 0 dc {vdd} pwl(0 {vdd} {tf+half} {vdd} {tf+half+edge} 0 {tf+2*half+gap} 0
+ {tf+2*half+gap+edge} {vdd} {tf+3*half} {vdd}) r={tf+half}
rs2 s2_source s2 {rgate}
vs2_b s2_b_source 0 dc 0 pwl(0 0 {tf+half} 0 {tf+half+edge} {vdd} {tf+2*half+gap} {vdd}
+ {tf+2*half+gap+edge} 0 {tf+3*half} 0) r={tf+half}
rs2_b s2_b_source s2_b {rgate}
vs3 s3_source 0 dc {vdd} pwl(0 {vdd} {tf+half} {vdd} {tf+half+edge} 0 {tf+2*half+gap} 0
+ {tf+2*half+gap+edge} {vdd} {tf+3*half} {vdd}) r={tf+half}
rs3 s3_source s3 {rgate}
vs3_b s3_b_source 0 dc 0 pwl(0 0 {tf+half} 0 {tf+half+edge} {vdd} {tf+2*half+gap} {vdd}
+ {tf+2*half+gap+edge} 0 {tf+3*half} 0) r={tf+half}
rs3_b s3_b_source s3_b {rgate}

* start X, its capacitors and N at VDD, where the hold keeps them
.ic v(x)={vdd} v(p1)={vdd} v(p2)={vdd} v(n)={vdd}

* probes for the capacitance check, silent in the run
iprobe_x 0 x dc 0 ac 0
iprobe_pin 0 e_stim dc 0 ac 0

* second bridge with X, P1, P2, N and the pin each held by a source, for the capacitance of each node
vcheck_x check_x 0 dc {vdd-1.15} ac 1
vcheck_pin check_pin 0 dc {vdd-1.15} ac 1
vcheck_p2 check_p2 0 dc {vdd-1.15} ac 1
vcheck_p1 check_p1 0 dc {vdd-1.5} ac 1
vcheck_n check_n 0 dc {vdd-1.5} ac 1
xcheck vdd 0 check_pin vdd check_x check_n check_p1 check_p2 vdd 0 vdd 0 0 vdd 0 vdd
+ vdd 0 0 vdd 0 vdd vdd 0 vdd hfcs_bridge
xcheck_wires 0 check_n 0 0 0 0 0 0 0 0 0 0 0 wire_estimates
xcheck_loads 0 check_x check_p1 check_p2 check_pin vdd bridge_estimates
ccheck_pin check_pin 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(e_ret) v(load_mid) v(e_stim) v(x) v(n) v(p1) v(p2) v(s1) v(s2) v(lss) v(rp_b) i(vsink) v(vb) v(vcas)
+ vcheck_x#branch vcheck_p1#branch vcheck_p2#branch vcheck_n#branch vcheck_pin#branch

* run from discharge through three and a half clock periods
tran 50p 660n

* keep the waveforms for inspection
wrdata first_edge.txt v(e_ret) v(load_mid) v(e_stim) v(x) v(n) v(p1) v(p2) v(s1) v(s2) v(lss) v(rp_b) i(vsink) v(vb) v(vcas)

* load-current error after the first edge and after a later edge of each kind
let setting = 255 * 3.922u
let load = (v(e_ret) - v(load_mid)) / rload
let error = (load - setting) / setting * 100
let first_10 = tf + 10n
let first_20 = tf + 20n
let rise_10 = tf + 5 * half + 10n
let rise_20 = tf + 5 * half + 20n
let fall_10 = tf + 6 * half + 10n
let fall_20 = tf + 6 * half + 20n
let steady_from = tf + 4 * half
let steady_to = tf + 6 * half
let chopping_from = tf + half - 1n
meas tran first_10_error find error at=$&first_10
meas tran first_20_error find error at=$&first_20
meas tran first_10_load find load at=$&first_10
meas tran first_20_load find load at=$&first_20
meas tran rise_10_error find error at=$&rise_10
meas tran rise_20_error find error at=$&rise_20
meas tran fall_10_error find error at=$&fall_10
meas tran fall_20_error find error at=$&fall_20
meas tran load_mean avg load from=$&steady_from to=$&steady_to
meas tran x_preset_v find v(x) at=$&tf
meas tran x_chopping_v avg v(x) from=$&steady_from to=$&steady_to

* junction bias in chopping: N above P1 and P2, and any node above X or X above E_STIM
let n_p1 = v(n) - v(p1)
let n_p2 = v(n) - v(p2)
let p_x = max(v(p1) - v(x), v(p2) - v(x))
let over_x = max(p_x, max(v(n) - v(x), v(x) - v(e_stim)))
meas tran n_over_p1_v max n_p1 from=$&chopping_from to=660n
meas tran n_over_p2_v max n_p2 from=$&chopping_from to=660n
meas tran well_forward_v max over_x from=$&tf to=660n

let value = abs(first_10_error)
echo "first_edge_10ns_pct = $&value"
let value = abs(first_20_error)
echo "first_edge_20ns_pct = $&value"
let value = first_10_load * 1e3
echo "first_edge_10ns_ma = $&value"
let value = first_20_load * 1e3
echo "first_edge_20ns_ma = $&value"
let value = abs(rise_10_error)
echo "chop_rise_10ns_pct = $&value"
let value = abs(rise_20_error)
echo "chop_rise_20ns_pct = $&value"
let value = abs(fall_10_error)
echo "chop_fall_10ns_pct = $&value"
let value = abs(fall_20_error)
echo "chop_fall_20ns_pct = $&value"
let value = load_mean * 1e3
echo "load_mean_ma = $&value"

* capacitance that moves at the first edge, in the pre-set state
* The second bridge gives X, P1 and P2 alone, and N is the rest, with the sink's drains.
alter @iprobe_x[acmag] = 1
ac lin 1 10meg 10meg
let to_pf = 1e12 / (2 * pi * 10meg)
let moving = imag(1 / v(x)) * to_pf
let c_x = abs(imag(vcheck_x#branch)) * to_pf
let c_p1 = abs(imag(vcheck_p1#branch)) * to_pf
let c_p2 = abs(imag(vcheck_p2#branch)) * to_pf
let c_n = moving - c_x - c_p1 - c_p2
let c_n_bridge = abs(imag(vcheck_n#branch)) * to_pf
echo "moving_cap_pf = $&moving"
echo "x_cap_pf = $&c_x"
echo "p1_cap_pf = $&c_p1"
echo "p2_cap_pf = $&c_p2"
echo "n_cap_pf = $&c_n"
echo "n_bridge_cap_pf = $&c_n_bridge"

* pin side, with the low side open
alter @iprobe_x[acmag] = 0
alter @iprobe_pin[acmag] = 1
ac lin 1 10meg 10meg
let c_pin = imag(1 / v(e_stim)) * 1e12 / (2 * pi * 10meg)
echo "pin_cap_pf = $&c_pin"
.endc

* Estimated bridge junctions and plates
* The first-edge deck runs on the schematic bridge, which has no wells or plates of its own.
* Wells are sized for a row of 10 um fingers at a 1.2 um pitch, with 1.5 um of tap and margin on each side.
.subckt bridge_estimates VSS X P1 P2 E_STIM E_RET

* wires inside the bridge
cwire_x X VSS 0.15p
cwire_p1 P1 VSS 0.05p
cwire_p2 P2 VSS 0.05p

* MIM bottom plates
* Each met3 plate spans 49,500 um2 at 12.4 aF/um2.
cplate_c1 X VSS 0.62p
cplate_c2 X VSS 0.62p

* PMOS n-wells of S1 to S4 on X
xwell_s1 VSS X sky130_fd_pr__model__parasitic__diode_pd2nw area=600 perim=118
xwell_s2 VSS X sky130_fd_pr__model__parasitic__diode_pd2nw area=600 perim=118
xwell_s3 VSS X sky130_fd_pr__model__parasitic__diode_pd2nw area=290 perim=70
xwell_s4 VSS X sky130_fd_pr__model__parasitic__diode_pd2nw area=290 perim=70

* isolated p-wells of S3 and S4 over their deep n-well on VDD
* Each junction is written as its capacitance to VSS, the other fixed rail, at 1.5 V reverse (195 um2, 56 um).
cpwell_s3 P1 VSS 0.065p
cpwell_s4 P2 VSS 0.065p

* low-side PMOS n-wells on the pins
xwell_ls_stim VSS E_STIM sky130_fd_pr__model__parasitic__diode_pd2nw area=445 perim=94
xwell_ls_ret VSS E_RET sky130_fd_pr__model__parasitic__diode_pd2nw area=445 perim=94
.ends bridge_estimates
