* Comparator trip for the real-number model

.param vdd=3.6 vddl=1.8
.csparam vddl={vddl}

* Supplies and reference current
Vsupply vdd 0 {vdd}
Vlogic vddl 0 {vddl}
Ireference vdd iref 7.843u
Rreference vdd iref 100meg

* Threshold from the reference mirror, as in the driver
Xreference vdd 0 iref vb vcas vth ref_mirror
* The sink's reference diode and cascode, as drawn in dac_sink, bias the comparator here
* The whole sink is left out, because its idle bits made this bench seven times slower.
Xdiode_cascode vb vcas diode_tail 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
Xdiode diode_tail vb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=3.2 l=7.5 ad=0.928 as=0.928 pd=6.98 ps=6.98 m=2 mult=2
Cwire_threshold vth 0 0.05p

* Strobe, 3 ns pulses at 20 MHz as at both clock edges
Vstrobe strobe_source 0 pulse(0 {vdd} 10n 0.3n 0.3n 3n 50n)
Rstrobe strobe_source strobe 1k

* N falls 120 mV through the threshold in 2 us, with the 1 mA sink through 1 kOhm
.param trip_centre=0.9
Vramp ramp_source 0 pwl(0 {trip_centre+1.06} 100n {trip_centre+1.06} 2100n {trip_centre+0.94})
Rramp ramp_source n 1k
Cn n 0 1p
In n 0 1m
Rn_shunt n 0 10meg

* Comparator and its logic load
Xcomparator vdd vddl 0 n vth vb strobe low comply_comp
Cload low 0 10f

.control
set num_threads=1

* Centre the ramp on the undisturbed threshold
op
let quiet = v(vth)
set quiet = "$&quiet"
alterparam trip_centre = $quiet
reset
save n low
tran 0.1n 2100n

* Read N at the first low decision
let half = vddl / 2
meas tran t_trip when v(low)=$&half rise=1 td=120n
meas tran trip find v(n) at=t_trip
echo "n_trip = $&trip"
.endc
.end
