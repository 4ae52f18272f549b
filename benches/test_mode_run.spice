* Electrode test run

* host code 0 and phase discharge, the test overrides both
rhost7 host7 0 1k
rhost6 host6 0 1k
rhost5 host5 0 1k
rhost4 host4 0 1k
rhost3 host3 0 1k
rhost2 host2 0 1k
rhost1 host1 0 1k
rhost0 host0 0 1k
rphase1 phase1 0 1k
rphase0 phase0 0 1k

* test request between two clock edges
vtest test_source 0 pwl(0 0 1.52u 0 1.5203u {vddl})
rtest test_source test 1k

.save v(clk) v(test) v(test_open) v(test_done) v(comply_err) v(xdut.n)
.tran 1n 5.6u
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata test_mode.txt v(clk) v(test) v(test_open) v(test_done) v(comply_err) v(xdut.n)
.endc
.end
