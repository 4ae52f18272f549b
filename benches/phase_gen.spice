* Phase generator bench
.include benches/phase_gen_rig.spice
.save v(rail) v(clk) v(s1) v(s1_b) v(s2) v(s2_b) v(s3) v(s3_b) v(s4) v(s4_b) v(steer) v(den) v(stb)
+ v(hss_b) v(hsr_b) v(lss) v(lss_b) v(lsr) v(lsr_b) v(slg) v(rp_b) v(n) v(xphase.dog)
+ i(vsink_meter)
+ @m.xbridge.xs1_n.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xbridge.xs1_p.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xbridge.xs2_n.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xbridge.xs2_p.msky130_fd_pr__pfet_g5v0d10v5[id]

.control
set num_threads=1
run

* normalize to the rail
let clk = v(clk)
let s1 = v(s1) / v(rail)
let s1_b = v(s1_b) / v(rail)
let s2 = v(s2) / v(rail)
let s2_b = v(s2_b) / v(rail)
let s3 = v(s3) / v(rail)
let s3_b = v(s3_b) / v(rail)
let s4 = v(s4) / v(rail)
let s4_b = v(s4_b) / v(rail)
let steer = v(steer) / v(rail)
let den = v(den) / v(rail)
let stb = v(stb) / v(rail)
let hss_b = v(hss_b) / v(rail)
let hsr_b = v(hsr_b) / v(rail)
let lss = v(lss) / v(rail)
let lss_b = v(lss_b) / v(rail)
let lsr = v(lsr) / v(rail)
let lsr_b = v(lsr_b) / v(rail)
let slg = v(slg) / v(rail)
let rp_b = v(rp_b) / v(rail)
let dog = v(xphase.dog) / v(rail)
let sink_ma = i(vsink_meter) * 1e3

* check the discharge state at power-up with VDDL absent, the bridge held through RP, S2, S3 and S4
echo "checking the power-up state"
let up = 0
foreach gate den s1 steer hsr_b lss lsr rp_b
  meas tran level find $gate at=240n
  let up = up + (level gt 0.1)
end
foreach gate s2 s3 s4 hss_b slg
  meas tran level find $gate at=240n
  let up = up + (level lt 0.9)
end
let powerup_discharge = up eq 0

* dead time at every steady chopping edge of both phases
echo "measuring the non-overlap"
compose edge_time values 1600n 1650n 1700n 1750n 1800n 1850n 1900n 1950n 2700n 2750n 2800n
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
  let gaps = vector(4)
  let gaps[0] = (t_close - t_open) * 1e9
  let gaps[1] = (t_close_b - t_open_b) * 1e9
  let gaps[2] = (t_close_x - t_open_x) * 1e9
  let gaps[3] = (t_close_xb - t_open_xb) * 1e9
  let nonoverlap_min_ns = min(nonoverlap_min_ns, vecmin(gaps))
  let nonoverlap_max_ns = max(nonoverlap_max_ns, vecmax(gaps))
  let index = index + 1
end

* compare the phase windows
echo "measuring the phase windows"
meas tran s1_on when s1=0.5 rise=1 td=1695n
meas tran s1_off when s1=0.5 fall=1 td=1695n
meas tran s2_on when s2=0.5 rise=1 td=1745n
meas tran s2_off when s2=0.5 fall=1 td=1745n
let phase1_ns = (s1_off - s1_on) * 1e9
let phase2_ns = (s2_off - s2_on) * 1e9
let phase_mismatch_ns = abs(phase1_ns - phase2_ns)

* lowest N around the chopping edges
meas tran sink_full avg sink_ma from=1600n to=1990n
let threshold = 0.1 * sink_full
meas tran gap_n_min_v min v(n) from=1595n to=1990n

* conduction gap from the channel currents of S1 and S2, at every steady edge of the cathodic phase
* The merged extraction names its devices after the schematic, so the same probes serve both.
echo "measuring the conduction gap"
let s1_ma = (@m.xbridge.xs1_n.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xbridge.xs1_p.msky130_fd_pr__pfet_g5v0d10v5[id]) * 1e3
let s2_ma = (@m.xbridge.xs2_n.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xbridge.xs2_p.msky130_fd_pr__pfet_g5v0d10v5[id]) * 1e3
let conduction_gap_ns = 0
let index = 0
while index < 8
  let start = edge_time[index] - 5n
  if (index % 2) eq 0
    meas tran gap_start when s2_ma=$&threshold fall=1 td=$&start
    meas tran gap_end when s1_ma=$&threshold rise=1 td=$&start
  else
    meas tran gap_start when s1_ma=$&threshold fall=1 td=$&start
    meas tran gap_end when s2_ma=$&threshold rise=1 td=$&start
  end
  let conduction_gap_ns = max(conduction_gap_ns, (gap_end - gap_start) * 1e9)
  let index = index + 1
end

* first edge of the phase: S4 opens, then RP opens and the low side closes, while S2 stays closed
echo "measuring the first edge"
meas tran first_s4_off when s4=0.5 fall=1 td=1545n
meas tran first_rp_off when rp_b=0.5 rise=1 td=1545n
meas tran first_ls_on when lss=0.5 rise=1 td=1545n
meas tran first_s2_low min s2 from=1400n to=1600n
let ls_after_s4_ns = (first_ls_on - first_s4_off) * 1e9
let rp_lead_ns = (first_ls_on - first_rp_off) * 1e9
if first_s2_low lt 0.9
  let ls_after_s4_ns = -1
end

* end of the phase: at the last chopping edge the sink leaves N, S1 opens and S2 closes for good, then
* the low side opens, then S3 and S4 close into the hold
echo "measuring the end of the phase"
meas tran steer_fall when steer=0.5 fall=1 td=2040n
meas tran sink_gone when sink_ma=$&threshold fall=1 td=$&steer_fall
meas tran end_s1_off when s1=0.5 fall=1 td=2040n
meas tran end_s1_level max s1 from=2060n to=2500n
meas tran end_s2_level min s2 from=2060n to=2500n
meas tran end_ls_off when lss=0.5 fall=1 td=2040n
meas tran end_s3_on when s3=0.5 rise=1 td=2040n
meas tran end_s4_on when s4=0.5 rise=1 td=2040n
let steer_lead_ns = (end_ls_off - steer_fall) * 1e9
let sink_clear_ns = (end_ls_off - sink_gone) * 1e9
let end_n_held = (end_s2_level gt 0.9) * (end_s1_level lt 0.1)
let end_ls_after_ns = (end_ls_off - end_s1_off) * 1e9
let end_short_after_ns = (min(end_s3_on, end_s4_on) - end_ls_off) * 1e9
meas tran hold_rp_on when rp_b=0.5 fall=1 td=2250n
let hold_rp_after_ns = (hold_rp_on - end_ls_off) * 1e9

* strobe against the first capacitor-switch gate to move at each edge
echo "measuring the strobe"
compose strobe_edge values 1450n 1500n 1550n 1600n 1650n 1700n 1750n 1800n 2000n 2050n 2100n 2150n 2350n 2550n 2650n 2700n 2750n 2800n 2850n
let strobe_lead_ns = 1e3
let index = 0
while index < length(strobe_edge)
  let start = strobe_edge[index] - 5n
  let stop = strobe_edge[index] + 30n
  meas tran stb_rise when stb=0.5 rise=1 td=$&start
  let first = 1
  foreach gate s1 s1_b s2 s2_b s3 s3_b s4 s4_b
    meas tran level find $gate at=$&start
    let move = 1
    if level gt 0.5
      meas tran move when $gate=0.9 fall=1 from=$&start to=$&stop
    else
      meas tran move when $gate=0.1 rise=1 from=$&start to=$&stop
    end
    let first = min(first, move)
  end
  if first lt 1
    let strobe_lead_ns = min(strobe_lead_ns, (first - stb_rise) * 1e9)
  end
  let index = index + 1
end
meas tran strobe_width trig stb val=0.5 rise=1 td=1695n targ stb val=0.5 fall=1 td=1695n
let strobe_width_ns = strobe_width * 1e9

* stop the clock in the anodic phase and time the watchdog
echo "measuring the watchdog"
meas tran dog_running max dog from=600n to=2860n
let watchdog_false = dog_running gt 0.5
meas tran dog_fall when den=0.5 fall=1 td=2870n
let watchdog_ns = (dog_fall - 2850.15n) * 1e9

* forced discharge: LS_RET opens before S4 closes beside the closed S2
meas tran dog_lsr_off when lsr=0.5 fall=1 td=2870n
meas tran dog_lsr_b_off when lsr_b=0.5 rise=1 td=2870n
meas tran dog_s4_on when s4=0.5 rise=1 td=2870n
meas tran dog_s4_b_on when s4_b=0.5 fall=1 td=2870n
let dog_order_ns = (min(dog_s4_on, dog_s4_b_on) - max(dog_lsr_off, dog_lsr_b_off)) * 1e9
let dog_steer_lead_ns = (dog_lsr_off - dog_fall) * 1e9

* sink current left on N just before the forced discharge opens LS_RET
* It is read 2 ns ahead of the gate crossing, because the gate's own feedthrough reaches the meter during the edge.
let dog_sink_time = dog_lsr_off - 2n
meas tran dog_sink_ma find sink_ma at=$&dog_sink_time
let dog_sink_pct = 100 * abs(dog_sink_ma) / sink_full

* forced discharge into the hold: S2, S3, S4 and RP closed, S1 open
let dog_held = 0
foreach gate s2 s3 s4
  meas tran level find $gate at=4.5u
  let dog_held = dog_held + (level gt 0.9)
end
foreach gate s1 rp_b
  meas tran level find $gate at=4.5u
  let dog_held = dog_held + (level lt 0.1)
end
let forced_hold = dog_held eq 5

echo "results"
print powerup_discharge
print nonoverlap_min_ns nonoverlap_max_ns
print phase1_ns phase2_ns phase_mismatch_ns
print sink_full gap_n_min_v conduction_gap_ns
print ls_after_s4_ns rp_lead_ns
print steer_lead_ns sink_clear_ns end_n_held end_ls_after_ns end_short_after_ns hold_rp_after_ns
print strobe_lead_ns strobe_width_ns
print watchdog_ns watchdog_false dog_order_ns dog_steer_lead_ns dog_sink_pct forced_hold
.endc
.end
