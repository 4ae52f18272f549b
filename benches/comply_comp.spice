* Compliance comparator bench
.include circuits/ref_mirror.spice
.include circuits/comply_comp.spice

.param vdd=3.6 vddl=1.8
.param vth=0.9
.csparam vdd={vdd}
.csparam vddl={vddl}

* Supplies and reference current
Vsupply vdd 0 {vdd}
Vlogic vddl 0 {vddl}
Ireference vdd iref 7.843u
Rreference vdd iref 100meg

* Threshold from the reference mirror, as in the driver
Xreference vdd 0 iref vb vcas threshold ref_mirror
* The sink's reference diode and cascode, as drawn in dac_sink, bias the comparator here
* The whole sink is left out, because its idle bits made this bench seven times slower.
Xdiode_cascode vb vcas diode_tail 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
Xdiode diode_tail vb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=3.2 l=7.5 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=2 mult=2
Cwire_threshold threshold 0 0.05p

* Strobe, 3 ns pulses at 20 MHz as at both clock edges
Vstrobe strobe_source 0 pulse(0 {vdd} 10n 0.3n 0.3n 3n 50n)
Rstrobe strobe_source strobe 1k

* N steps to 0 V and to VDD, then ramps up and down 60 mV about VTH
* The source sits 1 V above N to carry the 1 mA sink through 1 kOhm.
Vsink sink_source 0 pwl(0 1 100n 1 100.5n {vdd+1} 200n {vdd+1} 200.5n {vth+0.94} 1700n {vth+1.06} 3200n {vth+0.94})
Rsink sink_source n 1k
Csink n 0 1p
Isink n 0 1m
Rsink_shunt n 0 10meg
Rsink_ref sink_source n_ref 1k
Csink_ref n_ref 0 1p
Isink_ref n_ref 0 1m
Rsink_ref_shunt n_ref 0 10meg

* Comparator and its logic load
Xcomparator vdd vddl 0 n threshold vb strobe low comply_comp
Cload low 0 10f

.control
save low strobe n n_ref threshold Vsupply#branch Vlogic#branch

* Centre the ramps on the undisturbed threshold
* Keep the levels as variables, because the transient's plot does not hold the operating point's vectors.
op
let threshold_quiet = v(threshold)
set quiet = "$&threshold_quiet"
set top = "$&vdd"
set logic = "$&vddl"
echo "undisturbed VTH $quiet V"
alterparam vth = $quiet
reset
tran 0.1n 3200n
let threshold_quiet = $quiet
let vdd = $top
let vddl = $logic

* Check the far decisions
meas tran low_at_zero find v(low) at=95n
meas tran low_at_vdd find v(low) at=195n

* Find the flips on both ramps
let half = vddl / 2
let strobe_half = vdd / 2
meas tran t_up when v(low)=$&half fall=1 td=250n
meas tran t_down when v(low)=$&half rise=1 td=1750n
let difference = v(n) - threshold_quiet
meas tran offset_up find difference at=t_up
meas tran offset_down find difference at=t_down
let offset = 1000 * max(abs(offset_up), abs(offset_down))

* Time the decisions after the steps
meas tran delay_fall trig v(strobe) val=$&strobe_half td=105n rise=1 targ v(low) val=$&half td=105n fall=1
meas tran delay_rise trig v(strobe) val=$&strobe_half td=205n rise=1 targ v(low) val=$&half td=205n rise=1
let decision = 1e9 * max(delay_fall, delay_rise)

* Average supply current of the comparator and the reference over 20 decisions
meas tran q_vdd integ Vsupply#branch from=250n to=1250n
meas tran q_vddl integ Vlogic#branch from=250n to=1250n
let current = -1e6 * (q_vdd + q_vddl) / 1000n

* Take the disturbance on N against the unloaded copy, and on VTH against its quiet level
let kick_n = abs(v(n) - v(n_ref))
let kick_threshold = abs(v(threshold) - threshold_quiet)
meas tran kick_n_max max kick_n from=250n to=3200n
meas tran kick_threshold_max max kick_threshold from=250n to=3200n
let kick = 1000 * kick_n_max
let kick_vth = 1000 * kick_threshold_max

echo "low_at_zero_v = $&low_at_zero"
echo "low_at_vdd_v = $&low_at_vdd"
echo "comp_offset_mv = $&offset"
echo "supply_ua = $&current"
echo "kickback_mv = $&kick"
echo "vth_kickback_mv = $&kick_vth"
echo "decision_ns = $&decision"
.endc
