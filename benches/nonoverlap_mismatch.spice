* Non-overlap of the capacitor switches, short chopping run
.include circuits/phase_gen.spice
.include circuits/hfcs_bridge.spice
.param vdd=3.6 vddl=1.8

* supplies
Vdd vdd 0 {vdd}
Vddl vddl 0 {vddl}
Vrail rail 0 {vdd}

* 10 MHz clock through its source resistance
Vclock clock_source 0 pulse(0 {vddl} 20n 0.3n 0.3n 49.7n 100n)
Rclock clock_source clk 100

* a cathodic phase, held from the start
Rhigh_chop vdd chop 1k
Rhigh_ls vdd ls_stim 1k
Rhigh_hs vdd hs_ret 1k
Rlow_preset preset 0 1k
Rlow_ls ls_ret 0 1k
Rlow_hs hs_stim 0 1k
Rlow_sl sl 0 1k

Xphase vdd vddl 0 clk hs_stim hs_ret ls_stim ls_ret sl chop preset
+ hss_b hsr_b lss lss_b lsr lsr_b slg slg_b s1 s1_b s2 s2_b s3 s3_b s4 s4_b steer den stb rp_b phase_gen

* bridge as the gate load, with the electrodes and the sink node held by resistors
Xbridge vdd 0 e_stim e_ret x n p1 p2 hss_b hsr_b lss lss_b lsr lsr_b slg slg_b
+ s1 s1_b s2 s2_b s3 s3_b s4 s4_b rp_b hfcs_bridge
Rstim vdd e_stim 1k
Rret vdd e_ret 1k
Rsink n 0 2k

* wire loads of the top level, and the sink's and comparator's inputs
Cs1 s1 0 0.03p
Cs1_b s1_b 0 0.03p
Cs2 s2 0 0.03p
Cs2_b s2_b 0 0.03p
Cs3 s3 0 0.03p
Cs3_b s3_b 0 0.03p
Cs4 s4 0 0.03p
Cs4_b s4_b 0 0.03p
Csteer steer 0 0.06p
Cden den 0 0.02p
Cstb stb 0 0.03p

.tran 0.5n 490n
.save v(s1) v(s1_b) v(s2) v(s2_b) v(s3) v(s3_b) v(s4) v(s4_b) v(rail)

.control
run
let s1 = v(s1) / v(rail)
let s1_b = v(s1_b) / v(rail)
let s2 = v(s2) / v(rail)
let s2_b = v(s2_b) / v(rail)
let s3 = v(s3) / v(rail)
let s3_b = v(s3_b) / v(rail)
let s4 = v(s4) / v(rail)
let s4_b = v(s4_b) / v(rail)

* dead time at each edge, every gate pair at its 50% level
echo "measuring non-overlap"
compose edge_time values 320n 370n 420n 470n
let nonoverlap_min_ns = 1e3
let nonoverlap_max_ns = -1e3
let index = 0
while index < length(edge_time)
  let start = edge_time[index] - 5n
  if (index % 2) eq 0
    meas tran t_open when s2=0.5 fall=1 td=$&start
    meas tran t_close when s1=0.5 rise=1 td=$&start
    meas tran t_open_b when s2_b=0.5 rise=1 td=$&start
    meas tran t_close_b when s1_b=0.5 fall=1 td=$&start
    meas tran t_open_x when s3=0.5 fall=1 td=$&start
    meas tran t_close_x when s4=0.5 rise=1 td=$&start
    meas tran t_open_xb when s3_b=0.5 rise=1 td=$&start
    meas tran t_close_xb when s4_b=0.5 fall=1 td=$&start
  else
    meas tran t_open when s1=0.5 fall=1 td=$&start
    meas tran t_close when s2=0.5 rise=1 td=$&start
    meas tran t_open_b when s1_b=0.5 rise=1 td=$&start
    meas tran t_close_b when s2_b=0.5 fall=1 td=$&start
    meas tran t_open_x when s4=0.5 fall=1 td=$&start
    meas tran t_close_x when s3=0.5 rise=1 td=$&start
    meas tran t_open_xb when s4_b=0.5 rise=1 td=$&start
    meas tran t_close_xb when s3_b=0.5 fall=1 td=$&start
  end
  let gap = (t_close - t_open) * 1e9
  let gap_b = (t_close_b - t_open_b) * 1e9
  let gap_x = (t_close_x - t_open_x) * 1e9
  let gap_xb = (t_close_xb - t_open_xb) * 1e9
  echo "edge: $&gap $&gap_b $&gap_x $&gap_xb ns"
  let nonoverlap_min_ns = min(nonoverlap_min_ns, min(min(gap, gap_b), min(gap_x, gap_xb)))
  let nonoverlap_max_ns = max(nonoverlap_max_ns, max(max(gap, gap_b), max(gap_x, gap_xb)))
  let index = index + 1
end

* phase windows with a 50% clock
meas tran s1_on when s1=0.5 rise=1 td=415n
meas tran s1_off when s1=0.5 fall=1 td=415n
meas tran s2_on when s2=0.5 rise=1 td=365n
meas tran s2_off when s2=0.5 fall=1 td=365n
let phase_mismatch_ns = abs((s1_off - s1_on) - (s2_off - s2_on)) * 1e9

echo "results"
print nonoverlap_min_ns nonoverlap_max_ns phase_mismatch_ns
.endc
.end
