* Compliance comparator bench
.include circuits/comply_comp.spice

.param vdd=3.6 vddl=1.8
.param vth=0.9
.csparam vdd={vdd}
.csparam vddl={vddl}

* Supplies
Vsupply vdd 0 {vdd}
Vlogic vddl 0 {vddl}

* Strobe, 3 ns pulses at 20 MHz
Vstrobe strobe_source 0 pulse(0 {vdd} 10n 0.3n 0.3n 3n 50n)
Rstrobe strobe_source strobe 1k

* Threshold from a high-impedance reference
Vthreshold threshold_source 0 {vth}
Rthreshold threshold_source threshold 100k
Cthreshold threshold 0 5p
Vthreshold_ref threshold_ref_source 0 {vth}
Rthreshold_ref threshold_ref_source threshold_ref 100k
Cthreshold_ref threshold_ref 0 5p

* N steps to 0 V and to VDD, then ramps up and down through VTH
* The source sits 1 V above N to carry the 1 mA sink through 1 kOhm.
Vsink sink_source 0 pwl(0 1 300n 1 300.5n {vdd+1} 600n {vdd+1} 600.5n {vth+0.94} 3600n {vth+1.06} 6600n {vth+0.94})
Rsink sink_source n 1k
Csink n 0 1p
Isink n 0 1m
Rsink_shunt n 0 10meg
Rsink_ref sink_source n_ref 1k
Csink_ref n_ref 0 1p
Isink_ref n_ref 0 1m
Rsink_ref_shunt n_ref 0 10meg

* Comparator and its logic load
Xcomparator vdd vddl 0 n threshold strobe low comply_comp
Cload low 0 10f

.control
save low strobe n n_ref threshold threshold_ref Vsupply#branch Vlogic#branch
tran 20p 6600n

* Check the far decisions
meas tran low_at_zero find v(low) at=295n
meas tran low_at_vdd find v(low) at=595n

* Find the flips on both ramps
let half = vddl / 2
let strobe_half = vdd / 2
meas tran t_up when v(low)=$&half fall=1 td=700n
meas tran t_down when v(low)=$&half rise=1 td=3700n
let difference = v(n) - v(threshold)
meas tran offset_up find difference at=t_up
meas tran offset_down find difference at=t_down
let offset = 1000 * max(abs(offset_up), abs(offset_down))

* Time the decisions after the steps
meas tran delay_fall trig v(strobe) val=$&strobe_half td=305n rise=1 targ v(low) val=$&half td=305n fall=1
meas tran delay_rise trig v(strobe) val=$&strobe_half td=605n rise=1 targ v(low) val=$&half td=605n rise=1
let decision = 1e9 * max(delay_fall, delay_rise)

* Average supply current over 40 decisions
meas tran q_vdd integ Vsupply#branch from=1000n to=3000n
meas tran q_vddl integ Vlogic#branch from=1000n to=3000n
let current = -1e6 * (q_vdd + q_vddl) / 2000n

* Take the disturbance on N and VTH against the unloaded copies
let kick_n = abs(v(n) - v(n_ref))
let kick_threshold = abs(v(threshold) - v(threshold_ref))
meas tran kick_n_max max kick_n from=700n to=6600n
meas tran kick_threshold_max max kick_threshold from=700n to=6600n
let kick = 1000 * kick_n_max
let kick_vth = 1000 * kick_threshold_max

echo "low_at_zero_v = $&low_at_zero"
echo "low_at_vdd_v = $&low_at_vdd"
echo "comp_offset_mv = $&offset"
echo "comp_ua = $&current"
echo "kickback_mv = $&kick"
echo "vth_kickback_mv = $&kick_vth"
echo "decision_ns = $&decision"
.endc
