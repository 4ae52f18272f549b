* Full-scale biphasic pulse
.include circuits/hfcs_driver.spice
.include benches/driver_rig.spice

* host code 255 through its source resistance
vhost host_source 0 {vddl}
rhost7 host_source host7 1k
rhost6 host_source host6 1k
rhost5 host_source host5 1k
rhost4 host_source host4 1k
rhost3 host_source host3 1k
rhost2 host_source host2 1k
rhost1 host_source host1 1k
rhost0 host_source host0 1k
rtest test 0 1k

* phases: discharge, 2 us armed in interphase, 10 us cathodic, 2 us interphase, 10 us anodic, discharge
* The host arms the DAC in interphase first, because VB takes about 1.5 us to settle after the enable.
vphase1 phase1_source 0 pwl(0 0 1.02u 0 1.0203u {vddl} 3.02u {vddl} 3.0203u 0 13.02u 0 13.0203u {vddl} 25.02u {vddl} 25.0203u 0)
vphase0 phase0_source 0 pwl(0 0 1.02u 0 1.0203u {vddl} 15.02u {vddl} 15.0203u 0)
rphase1 phase1_source phase1 1k
rphase0 phase0_source phase0 1k

.save v(e_stim) v(e_ret) v(load_mid) v(xdut.x) v(xdut.p1) v(xdut.p2) v(xdut.n) v(xdut.steer) v(xdut.s1) v(xdut.lss)
+ v(xdut.vb) v(xdut.vcas) i(vsupply) i(vlogic) v(comply_err)
.tran 1n 29u
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata pulse.txt v(e_stim) v(e_ret) v(load_mid) v(xdut.x) v(xdut.p1) v(xdut.p2) v(xdut.n) v(xdut.steer) v(xdut.s1) v(xdut.lss) v(xdut.vb) v(xdut.vcas) i(vsupply) i(vlogic) v(comply_err)
.endc
.end
