* Full-scale pulse after a fast power-up
.include circuits/hfcs_driver.spice
.include benches/driver_rig.spice

* VDD and IREF from 0 in 1 us, VDDL 2 us later, then the host's first pulse wait after the ramp
* The clock starts 1 us before the pulse, with RST_N low for its first three cycles. Without a clock the
* phase generator holds the bridge, and the run is several times faster.
.param wait=25u
.param supply_from=0 supply_ramp=1u logic_from=0 logic_on=3u clock_start={wait} reset_release={wait + 0.3u}

* host phases: 1.5 us armed in interphase, 2 us cathodic, discharge
vphase1 phase1_source 0 pwl(0 0 {wait + 1u} 0 {wait + 1u + 0.3n} {vddl} {wait + 2.5u} {vddl} {wait + 2.5u + 0.3n} 0)
vphase0 phase0_source 0 pwl(0 0 {wait + 1u} 0 {wait + 1u + 0.3n} {vddl} {wait + 4.5u} {vddl} {wait + 4.5u + 0.3n} 0)
rphase1 phase1_source phase1 1k
rphase0 phase0_source phase0 1k

.save v(e_stim) v(e_ret) v(load_mid) v(xdut.x) v(xdut.p1) v(xdut.p2) v(xdut.n) v(xdut.steer) v(xdut.s1) v(xdut.s2) v(xdut.lss) v(xdut.lsr)
+ v(xdut.vb) v(xdut.vcas) i(vsupply) i(vlogic)
* let the step grow to 20 ns, since only the phase's mean current is read
.tran 1n {wait + 5u} 0 20n
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata pulse.txt v(e_stim) v(e_ret) v(load_mid) v(xdut.x) v(xdut.p1) v(xdut.p2) v(xdut.n) v(xdut.steer) v(xdut.s1) v(xdut.s2) v(xdut.lss) v(xdut.lsr) v(xdut.vb) v(xdut.vcas) i(vsupply) i(vlogic)
.endc
.end
