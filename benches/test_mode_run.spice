* Electrode test run

* host code 0 and phase discharge, the test overrides both
.param code=0
rphase1 phase1 0 1k
rphase0 phase0 0 1k

* test request between two clock edges
.param test_at=0.52u

.save v(clk) v(test) v(test_open) v(test_done) v(comply_err) v(xdut.n)
+ v(xdut.vcas) v(xdut.steer) v(xdut.s1) v(xdut.lss) v(xdut.lsr) v(e_ret) v(load_mid)
.tran 1n 4.3u 0 4n
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata test_mode.txt v(clk) v(test) v(test_open) v(test_done) v(comply_err) v(xdut.n) v(xdut.vcas) v(xdut.steer) v(xdut.s1) v(xdut.lss) v(xdut.lsr) v(e_ret) v(load_mid)
.endc
.end
