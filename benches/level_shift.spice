* Level shifter bench
.include circuits/level_shift.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=3.6 vddl=1.8

* supplies
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}

* 10 MHz input through a 1 kOhm source
Vsource source 0 pulse(0 {vddl} 20n 0.3n 0.3n 49.7n 100n)
Rsource source buffer_in 1k

* buf_2 driving the shifter
Xbuffer buffer_in 0 0 vddl vddl in sky130_fd_sc_hd__buf_2
Xshift vdd vddl 0 in out level_shift
Cload out 0 50f

.tran 10p 320n
.save v(in) v(out) v(vdd) v(vddl) i(vdd)

.control
run

* normalize to the rails
let in_frac = v(in) / v(vddl)
let out_frac = v(out) / v(vdd)

* measure on the second period
meas tran rise_delay trig in_frac val=0.5 rise=2 targ out_frac val=0.5 rise=2
meas tran fall_delay trig in_frac val=0.5 fall=2 targ out_frac val=0.5 fall=2
meas tran out_max max out_frac from=120n to=320n
meas tran out_min min out_frac from=120n to=320n
meas tran supply_avg avg i(vdd) from=120n to=320n

* report
let rise_delay_ns = rise_delay * 1e9
let fall_delay_ns = fall_delay * 1e9
let toggled = (out_max gt 0.9) * (out_min lt 0.1)
let shifter_ua = -supply_avg * 1e6
print rise_delay_ns fall_delay_ns toggled shifter_ua
.endc
