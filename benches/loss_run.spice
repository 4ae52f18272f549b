* Clock or logic supply lost in a cathodic phase

* host code 255 through its source resistance
vhost host_source 0 {vddl}
rhost7 host_source host7 1k
rhost6 host_source host6 1k
rhost5 host_source host5 1k
rhost4 host_source host4 1k
rhost3 host_source host3 1k
rhost2 host_source host2 1k
rhost1 host_source host1 1k
rhost0 host_source host0 1k
rtest test 0 1k

* armed in interphase, then cathodic until the loss
vphase1 phase1_source 0 pwl(0 0 1.02u 0 1.0203u {vddl} 3.02u {vddl} 3.0203u 0)
vphase0 phase0_source 0 pwl(0 0 1.02u 0 1.0203u {vddl})
rphase1 phase1_source phase1 1k
rphase0 phase0_source phase0 1k

* electrode gap probe
bgap gap 0 v = abs(v(e_stim) - v(e_ret))
.param gap_time = {loss_at - 10n}

.tran 1n 10u
.meas tran shorted when v(gap)=0.02 fall=last
.meas tran gap_before_v find v(gap) at=gap_time
.meas tran shorted_after_ns param='(shorted - loss_at) * 1e9'
.end
