* Power-up through a VDD ramp with VDDL and CLK absent
.include circuits/hfcs_driver.spice

.param vdd=3.6 vddl=1.8 rload=1k ramp=2u
.csparam rload={rload}

* VDD rises from 0 in 2 us, the logic supply and the clock stay absent
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vlogic vddl 0 0
rclock clk 0 1k

* reference current, which rises with the supply through its source
* The source needs 0.2 V under VDD, as a mirror on VDD would, so it cannot charge IREF above the supply.
breference vdd iref i = 7.843u * min(1, max(0, (v(vdd) - v(iref)) / 0.2))
rreference vdd iref 100meg

* controller outputs, unpowered
rcode0 code0 0 1k
rcode1 code1 0 1k
rcode2 code2 0 1k
rcode3 code3 0 1k
rcode4 code4 0 1k
rcode5 code5 0 1k
rcode6 code6 0 1k
rcode7 code7 0 1k
rhs_stim hs_stim 0 1k
rhs_ret hs_ret 0 1k
rls_stim ls_stim 0 1k
rls_ret ls_ret 0 1k
rsl sl 0 1k
rchop chop 0 1k
rpreset preset 0 1k

* driver under test
xdut vdd vddl 0 iref clk e_stim e_ret code0 code1 code2 code3 code4 code5 code6 code7
+ hs_stim hs_ret ls_stim ls_ret sl chop preset comp_low hfcs_driver

* electrode load and pins
rload e_ret load_mid {rload}
cload load_mid e_stim 1u
cpin_stim e_stim 0 1p
cpin_ret e_ret 0 1p

.save v(vdd) v(e_ret) v(load_mid) v(e_stim) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4) v(xdut.lss) v(xdut.lsr)
+ v(xdut.slg) v(xdut.hss_b) v(xdut.hsr_b) v(xdut.rp_b) v(xdut.steer) v(xdut.den)
.tran 1n 4u

.control
set num_threads=1
run

* Check the discharge state 2 us after the ramp, the bridge held through RP, S2, S3 and S4
meas tran top find v(vdd) at=3.9u
let wrong = 0
foreach gate s1 lss lsr hsr_b steer den rp_b
  meas tran level find v(xdut.$gate) at=3.9u
  let wrong = wrong + (level / top gt 0.1)
end
foreach gate s2 s3 s4 slg hss_b
  meas tran level find v(xdut.$gate) at=3.9u
  let wrong = wrong + (level / top lt 0.9)
end
let powerup_ramp_discharge = wrong eq 0

* Take the charge that reached the electrodes, and what is left on them
let load_current = abs(v(e_ret) - v(load_mid)) / rload
meas tran charge integ load_current from=0 to=4u
let electrode_charge_pc = charge * 1e12
meas tran electrode_end find v(load_mid) at=3.9u
meas tran stim_end find v(e_stim) at=3.9u
let electrode_left_mv = abs(electrode_end - stim_end) * 1e3

echo "powerup_ramp_discharge = $&powerup_ramp_discharge"
echo "electrode_charge_pc = $&electrode_charge_pc"
echo "electrode_left_mv = $&electrode_left_mv"
.endc
.end
