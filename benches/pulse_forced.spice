* Full-scale pulse from forced X and N
.include circuits/hfcs_driver.spice
.include benches/driver_rig.spice

* review fixture: X and N pulled to a rail before each phase when force is 1
.param force=0 force_high=0
vforce force_source 0 {force_high * vdd}
vforce_control force_control 0 pwl(0 0 1.5u 0 1.501u {force} 1.95u {force} 1.951u 0
+ 12.5u 0 12.501u {force} 13.95u {force} 13.951u 0)
sforce_x force_source xdut.x force_control 0 force_switch
sforce_n force_source xdut.n force_control 0 force_switch
.model force_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

.include benches/pulse_run.spice
