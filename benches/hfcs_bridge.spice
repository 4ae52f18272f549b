* HFCS bridge capacitor swing
.include circuits/hfcs_bridge.spice

.param vdd=3.6 vddl=1.8
.csparam vdd={vdd}

* Supply and gate levels
Vsupply vdd 0 {vdd}
Vhigh high_source 0 {vdd}
Rhigh high_source high 1k
Vlow low_source 0 0
Rlow low_source low 1k

* Capacitor swing, C1 shorted by S3 until 2 ns, then 1.000 mA for 50 ns from 30 ns
Vswing_x swing_source 0 {vdd-1.15}
Rswing_x swing_source swing_x 10
Vs3_gate s3_gate_source 0 pwl(0 {vdd} 2n {vdd} 2.3n 0)
Rs3_gate s3_gate_source s3_gate 100
Vs3b_gate s3b_gate_source 0 pwl(0 0 2n 0 2.3n {vdd})
Rs3b_gate s3b_gate_source s3b_gate 100
Xswing vdd 0 swing_stim swing_ret swing_x swing_n swing_p1 swing_p2 high high low high low high low high high low low high s3_gate s3b_gate low high high hfcs_bridge
Iswing swing_n 0 pulse(0 1m 30n 0.2n 0.2n 49.8n 1u)
Rswing_shunt swing_n 0 10meg
Rswing_stim swing_stim vdd 100meg
Rswing_ret swing_ret vdd 100meg

.control
* Charge C1 for 50 ns
save swing_x swing_p1
tran 20p 100n
let cap_v = v(swing_x) - v(swing_p1)
meas tran start_v find cap_v at=28n
meas tran end_v find cap_v at=90n
let swing = end_v - start_v
echo "cap_swing_v = $&swing"
.endc
