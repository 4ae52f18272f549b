* Request withdrawn during the pre-set
.include circuits/hfcs_driver.spice
.include benches/driver_rig.spice

* phases: discharge, armed in interphase from 0.52 us, cathodic asked at 1.02 us and withdrawn 100 ns later
* The controller takes the pre-set at the 1.05 us edge and sees the withdrawal at the 1.15 us edge.
vphase1 phase1_source 0 pwl(0 0 0.52u 0 0.5203u {vddl} 1.02u {vddl} 1.0203u 0 1.12u 0 1.1203u {vddl})
vphase0 phase0_source 0 pwl(0 0 0.52u 0 0.5203u {vddl})
rphase1 phase1_source phase1 1k
rphase0 phase0_source phase0 1k

* stimulus through the load
bload load_current 0 v = (v(e_ret) - v(load_mid)) / {rload}

.save v(load_current) v(xdut.n) v(xdut.vb) v(xdut.x)
.tran 1n 2.2u 0 4n

* Lowest N and the VB kick after the withdrawal, and the charge that reached the electrodes
.meas tran vb_before find v(xdut.vb) at=1.1u
.meas tran vb_high max v(xdut.vb) from=1.15u to=2.2u
.meas tran vb_low min v(xdut.vb) from=1.15u to=2.2u
.meas tran vb_kick_mv param='max(vb_high - vb_before, vb_before - vb_low) * 1e3'
.meas tran n_lowest_v min v(xdut.n) from=1.15u to=1.6u
.meas tran charge integ v(load_current) from=1.0u to=2.2u
.meas tran electrode_charge_pc param='abs(charge) * 1e12'
.end
