* Single-fault case: an electrode test, then a short full-scale biphasic pulse on a resistive load
.include circuits/hfcs_driver.spice
.include benches/driver_rig.spice

* The 1 uF of the load is shorted, so that any DC through the electrodes shows on the 1 kOhm (R27).
vshort_cload load_mid e_stim 0

* electrode test at 0.52 us, done by about 3.6 us
.param test_at=0.52u

* host phases: discharge to 4.02 us, rest armed in interphase to 5.52 us, cathodic 2 us, interphase 1.5 us,
* anodic 2 us, then discharge
vphase1 phase1_source 0 pwl(0 0 4.02u 0 4.0203u {vddl} 5.52u {vddl} 5.5203u 0 7.52u 0 7.5203u {vddl} 11.02u {vddl} 11.0203u 0)
vphase0 phase0_source 0 pwl(0 0 4.02u 0 4.0203u {vddl} 9.02u {vddl} 9.0203u 0)
rphase1 phase1_source phase1 1k
rphase0 phase0_source phase0 1k

.save v(e_stim) v(e_ret) v(comply_err) v(test_open) v(test_done) v(xdut.n) v(xdut.x) v(xdut.steer)
.tran 1n 12.8u 0 4n
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata single_fault.txt v(e_stim) v(e_ret) v(comply_err) v(test_open) v(test_done) v(xdut.n) v(xdut.x) v(xdut.steer)
.endc
.end
