* Logic supply removed in a cathodic phase
.include circuits/hfcs_driver.spice
.include benches/driver_rig.spice
.param loss_at=2.02u vddl_off=2.02u
.include benches/loss_run.spice
