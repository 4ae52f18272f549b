* Short whole-driver run for the model's agreement

* phases: discharge, 0.5 us armed in interphase, then cathodic to the end
vphase1 phase1_source 0 pwl(0 0 0.52u 0 0.5203u {vddl} 1.02u {vddl} 1.0203u 0)
vphase0 phase0_source 0 pwl(0 0 0.52u 0 0.5203u {vddl})
rphase1 phase1_source phase1 1k
rphase0 phase0_source phase0 1k

* stimulus through the load
bload load_current 0 v = (v(e_ret) - v(load_mid)) / {rload}

.save v(load_current) v(xdut.n) v(xdut.x) v(xdut.p1) v(xdut.p2) v(xdut.s1) v(xdut.s2)
.tran 1n 3.1u 0 4n

.control
set num_threads=1
run
* The simulator's step statistics, so that a slow run shows where its time went
rusage all
* Average over ten whole clock periods, a microsecond into the phase, as the model does
meas tran cathodic_a avg v(load_current) from=2.05u to=3.05u
echo "transistor_cathodic_a = $&cathodic_a"

* Write the bridge nodes and the S1 and S2 gates for the half-period ends
set wr_singlescale
set wr_vecnames
wrdata window.txt v(xdut.n) v(xdut.x) v(xdut.p1) v(xdut.p2) v(xdut.s1) v(xdut.s2)
.endc
.end
