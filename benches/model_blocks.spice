* Block figures for the real-number model

.param vdd=3.6 vddl=1.8
.csparam vdd={vdd}
.csparam vddl={vddl}

* Supplies and gate levels
Vsupply vdd 0 {vdd}
Vlogic vddl 0 {vddl}
Vhigh high_source 0 {vdd}
Rhigh high_source high 1k
Vlow low_source 0 0
Rlow low_source low 1k

* Reference and sink at full scale, N held by the meter source
Ireference vdd iref 7.843u
Rreference vdd iref 100meg
Xreference vdd 0 iref vb vcas vth ref_mirror
Xsink vdd 0 n vb vcas high high high high high high high high high high dac_sink
Vmeter n 0 dc 1.2 ac 0

* High side, 1.05 mA out of E_STIM
Xhigh vdd 0 hs_stim hs_ret hs_x hs_n hs_p1 hs_p2 low high low high low high low high low high low high low high low high high hfcs_bridge
Ihigh hs_stim 0 1.05m
Rhigh_shunt hs_stim 0 10meg
Rhigh_ret hs_ret vdd 100meg
Rhigh_x hs_x 0 100meg
Rhigh_n hs_n 0 100meg

* Low side, 1.05 mA from E_STIM into X held by Vlow_x
Xlow vdd 0 ls_stim ls_ret ls_x ls_n ls_p1 ls_p2 high high high low low high low high low high low high low high low high high hfcs_bridge
Ilow vdd ls_stim 1.05m
Rlow_shunt vdd ls_stim 10meg
Vlow_x ls_x 0 {vdd-1.15}
Rlow_ret ls_ret vdd 100meg
Rlow_n ls_n 0 100meg

* S1 and S2 alone, 1.05 mA from P1 or P2 into N held by Vs12_n
* X, which holds the PMOS n-wells, sits above N by a full capacitor swing and the switch drop.
Xs1 vdd 0 s1_stim s1_ret s12_x s12_n s1_p1 s1_p2 high high low high low high low high high low low high low high low high high hfcs_bridge
Is1 vdd s1_p1 1.05m
Rs1_shunt vdd s1_p1 10meg
Rs1_idle s1_p2 s12_x 100meg
Rs1_stim s1_stim vdd 100meg
Rs1_ret s1_ret vdd 100meg
Xs2 vdd 0 s2_stim s2_ret s12_x s12_n s2_p1 s2_p2 high high low high low high low high low high high low low high low high high hfcs_bridge
Is2 vdd s2_p2 1.05m
Rs2_shunt vdd s2_p2 10meg
Rs2_idle s2_p1 s12_x 100meg
Rs2_stim s2_stim vdd 100meg
Rs2_ret s2_ret vdd 100meg
Vs12_n s12_n 0 1.5
Vs12_x s12_x s12_n 0.65

* S3 and S4 alone, 1.05 mA from X into P1 or P2 held by Vs34_p
Xs3 vdd 0 s3_stim s3_ret s3_x s3_n s34_p s34_p high high low high low high low high low high low high high low low high high hfcs_bridge
Is3 vdd s3_x 1.05m
Rs3_shunt vdd s3_x 10meg
Rs3_stim s3_stim vdd 100meg
Rs3_ret s3_ret vdd 100meg
Rs3_n s3_n 0 100meg
Xs4 vdd 0 s4_stim s4_ret s4_x s4_n s34_p s34_p high high low high low high low high low high low high low high high low high hfcs_bridge
Is4 vdd s4_x 1.05m
Rs4_shunt vdd s4_x 10meg
Rs4_stim s4_stim vdd 100meg
Rs4_ret s4_ret vdd 100meg
Rs4_n s4_n 0 100meg
Vs34_p s34_p 0 1.5

* Electrode short with HS_RET holding E_RET at VDD, 150 uA out of E_STIM as after a full pulse
Xshort vdd 0 sl_stim sl_ret sl_x sl_n sl_p1 sl_p2 high low low high low high high low low high low high high low high low high hfcs_bridge
Ishort sl_stim 0 150u
Rshort_x sl_x 0 100meg
Rshort_n sl_n 0 100meg

* Blocking capacitors, every switch open, X driven and P1, P2 held
Xcap vdd 0 cap_stim cap_ret cap_x cap_n cap_p1 cap_p2 high high low high low high low high low high low high low high low high high hfcs_bridge
Vcap_x cap_x 0 dc {vdd-1.15} ac 1
Vcap_p1 cap_p1 0 {vdd-1.5}
Vcap_p2 cap_p2 0 {vdd-1.5}
Rcap_stim cap_stim vdd 100meg
Rcap_ret cap_ret vdd 100meg
Vcap_n cap_n 0 dc 1.2 ac 0

.control
set num_threads=1
let top = vdd

* Operating point: threshold and full-scale sink at N = 1.2 V
op
let vth_quiet = v(vth)
set vth_quiet = "$&vth_quiet"
let full = -i(vmeter)
set full_a = "$&full"
let r_hs = (top - v(hs_stim)) / 1.05m
set r_high = "$&r_hs"
let r_sl = (v(sl_ret) - v(sl_stim)) / 150u
set r_short = "$&r_sl"

* Sink against N
dc Vmeter 0.1 2.0 0.025
let sink = -i(vmeter)
let volts = v(n)
meas dc i_low find sink at=1.0
meas dc i_high find sink at=1.9
let slope = (i_high - i_low) / (0.9 * $full_a)
set sink_slope = "$&slope"
* The knee is where the sink falls 2% below its saturated line.
let line = $full_a * (1 + slope * (volts - 1.2))
let short = line - sink - 0.02 * line
meas dc knee when short=0 cross=last
set n_knee = "$&knee"

* Low side and capacitor switches, worst over their swing
let x_low = top - 1.2
dc Vlow_x $&x_low $&top 0.02
let r_ls = vecmax((v(ls_stim) - v(ls_x)) / 1.05m)
set r_low = "$&r_ls"
dc Vs12_n 1.15 $&top 0.02
let r_s1 = vecmax((v(s1_p1) - v(s12_n)) / 1.05m)
let r_s2 = vecmax((v(s2_p2) - v(s12_n)) / 1.05m)
set r_s1 = "$&r_s1"
set r_s2 = "$&r_s2"
let p_low = top - 1.85
dc Vs34_p $&p_low $&top 0.02
let r_s3 = vecmax((v(s3_x) - v(s34_p)) / 1.05m)
let r_s4 = vecmax((v(s4_x) - v(s34_p)) / 1.05m)
set r_s3 = "$&r_s3"
set r_s4 = "$&r_s4"

* Blocking capacitors at 1 MHz
ac lin 1 1meg 1meg
let c_1 = abs(imag(i(Vcap_p1))) / (2 * pi * 1e6)
let c_2 = abs(imag(i(Vcap_p2))) / (2 * pi * 1e6)
set c1 = "$&c_1"
set c2 = "$&c_2"

* N's capacitance at 1 MHz: the sink's at full scale into N, with the bridge's share from its N with every
* switch open. N ramps with the charging capacitor's plate, so this capacitance takes part of the sink current
* in every ramp and the load carries the rest.
alter @vcap_x[acmag] = 0
alter @vmeter[acmag] = 1
alter @vcap_n[acmag] = 1
ac lin 1 1meg 1meg
let c_sink = abs(imag(i(Vmeter))) / (2 * pi * 1e6)
let c_bridge = abs(imag(i(Vcap_n))) / (2 * pi * 1e6)
let c_both = c_sink + c_bridge
set c_n = "$&c_both"

echo "vth = $vth_quiet"
echo "full_a = $full_a"
echo "sink_slope = $sink_slope"
echo "n_knee = $n_knee"
echo "r_high = $r_high"
echo "r_low = $r_low"
echo "r_s1 = $r_s1"
echo "r_s2 = $r_s2"
echo "r_s3 = $r_s3"
echo "r_s4 = $r_s4"
echo "r_short = $r_short"
echo "c1 = $c1"
echo "c2 = $c2"
echo "c_n = $c_n"
.endc
.end
