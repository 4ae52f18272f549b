* Supply overhead while chopping
.include circuits/hfcs_driver.spice
.include benches/driver_rig.spice

* phases: discharge, 0.5 us armed in interphase, then cathodic to the end
vphase1 phase1_source 0 pwl(0 0 0.52u 0 0.5203u {vddl} 1.02u {vddl} 1.0203u 0)
vphase0 phase0_source 0 pwl(0 0 0.52u 0 0.5203u {vddl})
rphase1 phase1_source phase1 1k
rphase0 phase0_source phase0 1k

* stimulus through the load
bload load_current 0 v = (v(e_ret) - v(load_mid)) / {rload}

.save i(vsupply) i(vlogic) v(load_current)
.tran 1n 3.1u 0 4n

* average over ten whole clock periods, a microsecond into the phase
.meas tran supply_a avg i(vsupply) from=2.05u to=3.05u
.meas tran logic_a avg i(vlogic) from=2.05u to=3.05u
.meas tran stimulus_a avg v(load_current) from=2.05u to=3.05u
.meas tran overhead_ua param='(-supply_a - logic_a - stimulus_a) * 1e6'
.end
