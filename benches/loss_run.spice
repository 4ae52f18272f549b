* Clock or logic supply lost in a cathodic phase

* armed in interphase, then cathodic until the loss
vphase1 phase1_source 0 pwl(0 0 0.52u 0 0.5203u {vddl} 1.02u {vddl} 1.0203u 0)
vphase0 phase0_source 0 pwl(0 0 0.52u 0 0.5203u {vddl})
rphase1 phase1_source phase1 1k
rphase0 phase0_source phase0 1k

* electrode gap probe
bgap gap 0 v = abs(v(e_stim) - v(e_ret))
.param gap_time = {loss_at - 10n}

.tran 1n 4.5u 0 4n
.meas tran shorted when v(gap)=0.02 fall=last
.meas tran gap_before_v find v(gap) at=gap_time
.meas tran shorted_after_ns param='(shorted - loss_at) * 1e9'
.end
