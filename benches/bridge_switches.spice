* HFCS bridge switch bench
.include circuits/hfcs_bridge.spice

.param vdd=3.6 vddl=1.8
.csparam vdd={vdd}

* Supply and gate levels
Vsupply vdd 0 {vdd}
Vhigh high_source 0 {vdd}
Rhigh high_source high 1k
Vlow low_source 0 0
Rlow low_source low 1k

* High side, 1.05 mA out of E_STIM
Xhigh vdd 0 hs_stim hs_ret hs_x hs_n hs_p1 hs_p2 low high low high low high low high low high low high low high low high high hfcs_bridge
Ihigh hs_stim 0 1.05m
Rhigh_shunt hs_stim 0 10meg
Rhigh_ret hs_ret vdd 100meg
Rhigh_x hs_x 0 100meg
Rhigh_n hs_n 0 100meg

* Low side, 1.05 mA from E_STIM into X held by Vlow_x
Xlow vdd 0 ls_stim ls_ret ls_x ls_n ls_p1 ls_p2 high high high low low high low high low high low high low high low high high hfcs_bridge
Ilow vdd ls_stim 1.05m
Rlow_shunt vdd ls_stim 10meg
Vlow_x ls_x 0 {vdd-1.15}
Rlow_ret ls_ret vdd 100meg
Rlow_n ls_n 0 100meg

* S1, 1.05 mA from P1 into N held by Vs1_n
Xs1 vdd 0 s1_stim s1_ret s1_x s1_n s1_p1 s1_p2 high high low high low high low high high low low high low high low high high hfcs_bridge
Is1 vdd s1_p1 1.05m
Rs1_shunt vdd s1_p1 10meg
Vs1_n s1_n 0 1.5
Rs1_stim s1_stim vdd 100meg
Rs1_ret s1_ret vdd 100meg
* X, which holds the PMOS n-well, sits above N by a full capacitor swing and the switch drop.
Vs1_x s1_x s1_n 0.65

* S3, 1.05 mA from X into P1 held by Vs3_p1
Xs3 vdd 0 s3_stim s3_ret s3_x s3_n s3_p1 s3_p2 high high low high low high low high low high low high high low low high high hfcs_bridge
Is3 vdd s3_x 1.05m
Rs3_shunt vdd s3_x 10meg
Vs3_p1 s3_p1 0 1.5
Rs3_stim s3_stim vdd 100meg
Rs3_ret s3_ret vdd 100meg
Rs3_n s3_n 0 100meg

* Node capacitance in phase 1 (LS_STIM, HS_RET, S1 and S4 on), X, P1, P2 and N driven together
Xnode vdd 0 node_stim vdd node_x node_x node_x node_x high low high low low high low high high low low high low high high low high hfcs_bridge
Vnode_x node_x 0 dc {vdd-1.15} ac 1
Vnode_stim node_stim 0 {vdd-1.15}

.control
let top = vdd
let x_low = top - 1.2
let p_low = top - 1.85

* Sweep the switch nodes
op
let r_hs = (top - v(hs_stim)) / 1.05m
set r_hs_ohm = "$&r_hs"
dc Vlow_x $&x_low $&top 0.02
let r_ls = vecmax((v(ls_stim) - v(ls_x)) / 1.05m)
set r_ls_ohm = "$&r_ls"
dc Vs1_n 1.15 $&top 0.02
let r_s1 = vecmax((v(s1_p1) - v(s1_n)) / 1.05m)
set r_s1_ohm = "$&r_s1"
dc Vs3_p1 $&p_low $&top 0.02
let r_s3 = vecmax((v(s3_x) - v(s3_p1)) / 1.05m)
set r_s3_ohm = "$&r_s3"

* Read the node capacitance at 1 MHz
ac lin 1 1meg 1meg
let c_node = abs(imag(i(Vnode_x))) / (2 * pi * 1e6) * 1e12
set node_cap_pf = "$&c_node"

echo "r_hs_ohm = $r_hs_ohm"
echo "r_ls_ohm = $r_ls_ohm"
echo "r_s1_ohm = $r_s1_ohm"
echo "r_s3_ohm = $r_s3_ohm"
echo "node_cap_pf = $node_cap_pf"
.endc
