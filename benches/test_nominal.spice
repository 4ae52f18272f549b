* Electrode test on the nominal load
.include circuits/hfcs_driver.spice
.include benches/driver_rig.spice
.param rload=1k
.include benches/test_mode_run.spice
