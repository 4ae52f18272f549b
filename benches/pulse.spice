* Full-scale biphasic pulse
.include circuits/hfcs_driver.spice
.include benches/driver_rig.spice

.include benches/pulse_run.spice
