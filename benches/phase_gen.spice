* Phase generator bench
.include circuits/phase_gen.spice
.param vdd=3.6 vddl=1.8 duty=0.5
.param period=100n high={duty*period}

* supplies, VDDL absent until 250 ns
Vdd vdd 0 pwl(0 0 20n {vdd})
Vddl vddl 0 pwl(0 0 250n 0 270n {vddl})

* rail levels for the measurements
Vrail rail 0 {vdd}
Vrail_low rail_low 0 {vddl}

* twelve clock cycles from 400 ns, then the clock stops low
Vclock clock_source 0 pwl(0 0
+ {400n+0*period} 0 {400.3n+0*period} {vddl} {400n+0*period+high} {vddl} {400.3n+0*period+high} 0
+ {400n+1*period} 0 {400.3n+1*period} {vddl} {400n+1*period+high} {vddl} {400.3n+1*period+high} 0
+ {400n+2*period} 0 {400.3n+2*period} {vddl} {400n+2*period+high} {vddl} {400.3n+2*period+high} 0
+ {400n+3*period} 0 {400.3n+3*period} {vddl} {400n+3*period+high} {vddl} {400.3n+3*period+high} 0
+ {400n+4*period} 0 {400.3n+4*period} {vddl} {400n+4*period+high} {vddl} {400.3n+4*period+high} 0
+ {400n+5*period} 0 {400.3n+5*period} {vddl} {400n+5*period+high} {vddl} {400.3n+5*period+high} 0
+ {400n+6*period} 0 {400.3n+6*period} {vddl} {400n+6*period+high} {vddl} {400.3n+6*period+high} 0
+ {400n+7*period} 0 {400.3n+7*period} {vddl} {400n+7*period+high} {vddl} {400.3n+7*period+high} 0
+ {400n+8*period} 0 {400.3n+8*period} {vddl} {400n+8*period+high} {vddl} {400.3n+8*period+high} 0
+ {400n+9*period} 0 {400.3n+9*period} {vddl} {400n+9*period+high} {vddl} {400.3n+9*period+high} 0
+ {400n+10*period} 0 {400.3n+10*period} {vddl} {400n+10*period+high} {vddl} {400.3n+10*period+high} 0
+ {400n+11*period} 0 {400.3n+11*period} {vddl} {400n+11*period+high} {vddl} {400.3n+11*period+high} 0)
Rclock clock_source clk 100

* mode: short, pre-set at 650 ns, chop at 750 ns, hold at 1250 ns, short at 1350 ns
Vchop chop_source 0 pwl(0 0 703n 0 703.3n {vdd} 1303n {vdd} 1303.3n 0)
Vpreset preset_source 0 pwl(0 0 603n 0 603.3n {vdd} 703n {vdd} 703.3n 0 1203n 0 1203.3n {vdd} 1303n {vdd} 1303.3n 0)
Rchop chop_source chop 1k
Rpreset preset_source preset 1k

* static controls of a cathodic phase
Rhs_stim hs_stim 0 1k
Rhs_ret vdd hs_ret 1k
Rls_stim vdd ls_stim 1k
Rls_ret ls_ret 0 1k
Rsl sl 0 1k

Xphase vdd vddl 0 clk hs_stim hs_ret ls_stim ls_ret sl chop preset
+ hss_b hsr_b lss lss_b lsr lsr_b slg slg_b s1 s1_b s2 s2_b s3 s3_b s4 s4_b steer den stb rp_b phase_gen

* next-stage loads
C_s1 s1 0 0.15p
C_s1_b s1_b 0 0.30p
C_s2 s2 0 0.15p
C_s2_b s2_b 0 0.30p
C_s3 s3 0 0.10p
C_s3_b s3_b 0 0.20p
C_s4 s4 0 0.10p
C_s4_b s4_b 0 0.20p
C_hss_b hss_b 0 1.0p
C_hsr_b hsr_b 0 1.0p
C_lss lss 0 0.2p
C_lsr lsr 0 0.2p
C_lss_b lss_b 0 0.4p
C_lsr_b lsr_b 0 0.4p
C_slg slg 0 0.1p
C_slg_b slg_b 0 0.2p
C_steer steer 0 0.1p
C_den den 0 0.1p
C_stb stb 0 0.03p
C_rp_b rp_b 0 0.1p

.tran 1n 3.3u
.save v(rail) v(rail_low) v(clk) v(s1) v(s1_b) v(s2) v(s2_b) v(s3) v(s3_b) v(s4) v(s4_b)
+ v(steer) v(den) v(stb) v(hss_b) v(hsr_b) v(lss) v(lsr) v(slg) i(vdd) i(vddl)

.control
run

* normalize to the rails
let clk_n = v(clk) / v(rail_low)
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
let hsr_b = v(hsr_b) / v(rail)
let hss_b = v(hss_b) / v(rail)
let lss = v(lss) / v(rail)
let slg = v(slg) / v(rail)

* check the discharge state at power-up with VDDL absent
echo "checking power-up state"
meas tran up_den find den at=240n
meas tran up_s1 find s1 at=240n
meas tran up_s2 find s2 at=240n
meas tran up_s3 find s3 at=240n
meas tran up_s4 find s4 at=240n
meas tran up_steer find steer at=240n
meas tran up_hsr_b find hsr_b at=240n
meas tran up_hss_b find hss_b at=240n
meas tran up_lss find lss at=240n
meas tran up_slg find slg at=240n
let powerup_discharge = (up_den lt 0.1) * (up_s1 lt 0.1) * (up_s2 lt 0.1) * (up_s3 gt 0.9) * (up_s4 gt 0.9) * (up_steer lt 0.1)
let powerup_discharge = powerup_discharge * (up_hsr_b lt 0.1) * (up_hss_b gt 0.9) * (up_lss lt 0.1) * (up_slg gt 0.9)

* non-overlap at every chopping edge
echo "measuring non-overlap"
compose edge_time values 800n 850n 900n 950n 1000n 1050n 1100n 1150n 1200n
let nonoverlap_min_ns = 1e3
let nonoverlap_max_ns = -1e3
let index = 0
while index < length(edge_time)
  let start = edge_time[index] - 10n
  let rising = (index % 2) eq 0
  if rising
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
  let low = min(min(gap, gap_b), min(gap_x, gap_xb))
  let high = max(max(gap, gap_b), max(gap_x, gap_xb))
  let nonoverlap_min_ns = min(low, nonoverlap_min_ns)
  let nonoverlap_max_ns = max(high, nonoverlap_max_ns)
  let index = index + 1
end

* compare the phase windows
echo "measuring phase windows"
meas tran s1_on when s1=0.5 rise=1 td=990n
meas tran s1_off when s1=0.5 fall=1 td=990n
meas tran s2_on when s2=0.5 rise=1 td=1040n
meas tran s2_off when s2=0.5 fall=1 td=1040n
let phase1_ns = (s1_off - s1_on) * 1e9
let phase2_ns = (s2_off - s2_on) * 1e9
let phase_mismatch_ns = abs(phase1_ns - phase2_ns)

* check the order at the end of chopping
echo "measuring the chop to hold order"
meas tran steer_fall when steer=0.5 fall=1 td=1240n
meas tran s1_fall when s1=0.5 fall=1 td=1240n
let steer_lead_ns = (s1_fall - steer_fall) * 1e9

* strobe against the first gate to move at each edge
echo "measuring the strobe"
compose strobe_edge values 650n 750n 800n 850n 900n 950n 1000n 1050n 1100n 1150n 1200n 1250n 1350n
let strobe_lead_ns = 1e3
let index = 0
while index < length(strobe_edge)
  let start = strobe_edge[index] - 10n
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
meas tran width_rise trig stb val=0.5 rise=1 td=990n targ stb val=0.5 fall=1 td=990n
meas tran width_fall trig stb val=0.5 rise=1 td=1040n targ stb val=0.5 fall=1 td=1040n
let strobe_width_ns = width_rise * 1e9
if abs(width_fall * 1e9 - 3.5) gt abs(strobe_width_ns - 3.5)
  let strobe_width_ns = width_fall * 1e9
end

* stop the clock and time the watchdog
echo "measuring the watchdog"
meas tran den_low min den from=450n to=1560n
let watchdog_false = den_low lt 0.5
meas tran last_edge when clk_n=0.5 fall=12
meas tran den_fall when den=0.5 fall=1 td=1560n
let watchdog_ns = (den_fall - last_edge) * 1e9

* supply current while chopping
meas tran vdd_avg avg i(vdd) from=800n to=1200n
meas tran vddl_avg avg i(vddl) from=800n to=1200n
let phase_gen_ua = -(vdd_avg + vddl_avg) * 1e6

echo "results"
print powerup_discharge
print nonoverlap_min_ns nonoverlap_max_ns
print phase1_ns phase2_ns phase_mismatch_ns
print steer_lead_ns strobe_lead_ns strobe_width_ns
print watchdog_ns watchdog_false phase_gen_ua
.endc
