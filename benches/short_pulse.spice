* Short full-scale biphasic pulse
.include circuits/hfcs_driver.spice
.include benches/driver_rig.spice

* phases: discharge, 1.5 us armed in interphase, 2 us cathodic, 0.5 us interphase, 2 us anodic, discharge
vphase1 phase1_source 0 pwl(0 0 0.52u 0 0.5203u {vddl} 2.02u {vddl} 2.0203u 0 4.02u 0 4.0203u {vddl} 6.52u {vddl} 6.5203u 0)
vphase0 phase0_source 0 pwl(0 0 0.52u 0 0.5203u {vddl} 4.52u {vddl} 4.5203u 0)
rphase1 phase1_source phase1 1k
rphase0 phase0_source phase0 1k

.save v(e_stim) v(e_ret) v(load_mid) v(xdut.x) v(xdut.p1) v(xdut.p2) v(xdut.n) v(xdut.steer) v(xdut.s1) v(xdut.s2) v(xdut.lss) v(xdut.lsr)
+ v(xdut.vb) v(xdut.vcas) i(vsupply) i(vlogic)
* let the step grow to 4 ns between chopping edges
.tran 1n 7.1u 0 4n
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata pulse.txt v(e_stim) v(e_ret) v(load_mid) v(xdut.x) v(xdut.p1) v(xdut.p2) v(xdut.n) v(xdut.steer) v(xdut.s1) v(xdut.s2) v(xdut.lss) v(xdut.lsr) v(xdut.vb) v(xdut.vcas) i(vsupply) i(vlogic)
.endc
.end
