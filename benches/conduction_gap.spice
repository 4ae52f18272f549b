* Conduction gap of the capacitor switches
.include benches/phase_gen_rig.spice

* The gap is read from the channel currents of S1 and S2, because a meter at the bridge's N also carries
* the bridge's own junctions. make review-gap runs it on the schematic bridge with its estimates, and the
* phase_gen bench takes the same gap on the extracted one.
.save v(n) i(vsink_meter)
+ @m.xbridge.xs1_n.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xbridge.xs1_p.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xbridge.xs2_n.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xbridge.xs2_p.msky130_fd_pr__pfet_g5v0d10v5[id]

.control
set num_threads=1
run
let sink_ma = i(vsink_meter) * 1e3
let s1_ma = (@m.xbridge.xs1_n.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xbridge.xs1_p.msky130_fd_pr__pfet_g5v0d10v5[id]) * 1e3
let s2_ma = (@m.xbridge.xs2_n.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xbridge.xs2_p.msky130_fd_pr__pfet_g5v0d10v5[id]) * 1e3

* time every steady chopping edge of the cathodic phase
echo "measuring the conduction gap"
compose edge_time values 1600n 1650n 1700n 1750n 1800n 1850n 1900n 1950n
meas tran sink_full avg sink_ma from=1600n to=1990n
let threshold = 0.1 * sink_full
let conduction_gap_ns = 0
let index = 0
while index < length(edge_time)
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
meas tran gap_n_min_v min v(n) from=1595n to=1990n
print conduction_gap_ns gap_n_min_v
.endc
.end
