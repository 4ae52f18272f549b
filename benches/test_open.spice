* Electrode test on an open electrode
.include circuits/hfcs_driver.spice
.include benches/driver_rig.spice
.param rload=100k
.include benches/test_mode_run.spice
