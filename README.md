# geopulsedriver

geopulsedriver is a transistor-level SKY130 hard macro that drives the electrodes of an implantable phrenic-nerve pacer. It sinks a programmed current of up to 1 mA (8 bits, 3.922 uA per step) in biphasic pulses. The sink current is chopped at 10 MHz between two on-chip 100 pF MIM blocking capacitors (high-frequency current switching). One capacitor carries the load current for half a clock period while the other is shorted, so neither ever holds more than one half-period of charge and no DC path can reach the electrodes. After each pulse the electrodes are shorted to discharge them passively, and a test mode checks the electrode path for an open.

The analog blocks run from VDD (3.0 to 5.5 V) on 5 V devices of the PDK. A small controller runs from VDDL (1.8 V) and reaches them through level shifters.

```
             VDD ───────────┬──────────────┐
                       HS_STIM (P)     HS_RET (P)
  E_STIM pin ──────────────┼───── SL ─────┼────────── E_RET pin
                       LS_STIM (TG)    LS_RET (TG)
                            └──────┬───────┘
              VDD ── RP ── RREP ── X          (replica of the electrode, closed in the pre-set)
                    ┌──────────────┴──────────────┐
               C1 100 pF (P1 over X)         C2 100 pF (P2 over X)
           S3: P1─X   S1: P1─N           S4: P2─X   S2: P2─N
                    └──────────────┬──────────────┘
                                   N ──► comply_comp ──► COMP_LOW
          dac_sink: 8 bits steered between N and a dump ◄── VB, VCAS ◄── ref_mirror ◄── IREF
   CLK ──► phase_gen (non-overlap, ordering, clock watchdog) ──► bridge gates, DAC steering
   drv_ctrl (VDDL) ──► 15 level shifters ──► phase_gen, DAC code
```

The bridge and the sink are drawn (`layout/hfcs_bridge.py`, `layout/dac_sink.py`) and signed off extracted, each in its own configuration, and every driver bench simulates both from their extracted layouts. Their pictures are `doc/hfcs_bridge_layout.png` and `doc/dac_sink_layout.png`.

## Status of this commit

The replica RREP is 7.9 um long instead of 9.5 um, so that the pre-set starts X near the level that the 1 kOhm load holds at every corner and at the crossings of hot devices with resistors high, where the load current had read up to 12.2% over its setting 10 ns after each phase's first edge (short_pulse design runs on commit 96e51f7, design notes; design review R37). A second configuration, `signoff/crossings.toml`, holds load flatness at two such crossings. The driver's configuration has a new row, powerup_first_pulse, for the first full-scale pulse 25 us after a fast power-up, the wait that the datasheet now asks for, and the datasheet states the electrode pins' 1 pF (R38). The benches' IREF source now needs 0.2 V under VDD instead of being ideal. The results below come from the CI run of commit 9f3fe8a, which includes all of this and ended with `SIGNOFF PASS` for all four configurations on a clean clone with an empty HOME. The commits after it change only documents and the datasheet's generated table and plots.

## Results

Every figure below comes from the sign-off run of `.ci/run` on a clean clone of commit 9f3fe8a with an empty HOME, which ended with `SIGNOFF PASS` for the bridge, the crossings, the driver and the sink. The level column says what each figure simulates: the driver's benches run every analog block as transistors, with the bridge and the sink from their extracted layouts (Magic, capacitance only, parallel fingers merged) and the rest from their schematics; benches that hold only one of the drawn cells name it. The controller runs as RTL in Icarus inside ngspice. The drift rows come from the real-number model, whose parameters the model bench measures on the blocks at the same corner. The corners are tt (3.6 V, 27 C, VDDL 1.8 V), ss_cold (3.0 V, -20 C, VDDL 1.60 V, resistors and capacitors high) and ff_hot (5.5 V, 85 C, VDDL 1.95 V, resistors and capacitors low). The datasheet (`doc/datasheet.rst`) has every row at every corner from the same run.

| Row | Limit | tt | ss_cold | ff_hot | Level |
|---|---|---|---|---|---|
| function_typical, function_corners (anodic_ma) | 0.95 to 1.05 mA | 1.003 | 1.001 | 1.010 | extracted bridge and sink |
| fullscale (cathodic_ma) | 0.95 to 1.05 mA | 1.003 | 1.001 | 1.010 | extracted bridge and sink |
| dnl_carry, 30 samples a corner | -0.5 to 0.5 LSB | -0.272 to 0.156 | -0.311 to 0.176 | -0.235 to 0.138 | extracted sink |
| cap_swing | at most 0.6 V | 0.516 | 0.475 | 0.573 | extracted bridge and sink |
| cap_swing_bridge (bridge alone) | at most 0.6 V | 0.486 | 0.435 | 0.548 | extracted bridge |
| load_flatness | at most 10% | 3.95 | 3.79 | 5.55 | extracted bridge and sink |
| load_flatness_slow_hot, load_flatness_fast_passives_high (2 us phases) | at most 10% | 6.09 (ss, 85 C, 3.0 V, resistors high) | 5.09 (ff, 85 C, 5.5 V, resistors high) | | extracted bridge and sink |
| powerup_first_pulse (25 us after a 1 us ramp) | 0.95 to 1.05 mA | 1.003 | 1.001 | 1.011 | extracted bridge and sink |
| drift (100 biphasic pulses of 150 us at 20 Hz) | -50 to 50 mV | below 1e-16 | below 1e-16 | below 1e-16 | model |
| test_open (flag_cycles) | at most 10 cycles | 5 | 5 | 5 | extracted bridge and sink |
| test_nominal at 3.0 V (false_flags) | 0 | 0 | 0 | 0 | extracted bridge and sink |
| overhead, transistors | at most 200 uA | 169.7 | | | extracted bridge and sink |
| overhead with the routed controller (goal) | at most 200 uA | 188.3 | | | sum |
| fullscale_2v7 (stretch) | 0.95 to 1.05 mA | | 1.001 | | extracted bridge and sink |
| model_agreement | at most 2% | 0.017 | 0.035 | 0.182 | model against transistors |
| logic_bench, logic_reset | 0 failures, 0 unknowns | 0, 0 | | | RTL in Icarus |
| flow_routed, flow_slack_slow, flow_slack_fast | 0, at least 0 ns | 0 violations, 0.301 ns slow, 0.191 ns fast | | | routed controller |

Every row is met, and every own row of the design too. The sink's bias holds under its steering: VCAS moves at most 2.85, 1.89 and 6.19 mV from its value before the pre-set, and the load current averaged over each clock period stays within 0.065, 0.054 and 0.24% of the phase's mean, from 200 ns after each phase's first edge (rows steer_vcas_shift and steer_period_current at tt, ss_cold and ff_hot), and within 3.51 mV and 0.13% after the test mode's two-cycle arm at 3.0 V (test_arm_vcas_shift, test_arm_period_current). The model agrees with the transistors to 3.8, 13.9 and 7.1 mV on N at the half-period ends and 0.37, 0.34 and 1.37% on the capacitor swing (model_n_agreement, model_swing_agreement). N holds 3.64, 3.73 and 3.51 pF to ground with the sink and the bridge extracted (the model bench's block figure c_n_pf), against the plan's 2 pF, which `signoff/pending` lists. On its own, the extracted sink keeps full scale within 1% down to N = 0.55 V (tt), 0.51 V (ss_cold, at 3.0 V and at 2.7 V) and 0.61 V (ff_hot) (rows sink_compliance and sink_compliance_2v7 of the sink's configuration). The conduction gap, read from the channel currents of S1 and S2 on the extracted bridge, is 0.427 to 0.826 ns (row conduction_gap), and N stays at 1.19 V or more around the edges (row conduction_gap_n). The drift is nil to the model's precision, because the passive discharge through the electrode short (269 to 347 Ohm) and the 1 kOhm load empties the 1 uF electrode with a time constant of about 1.3 ms against the 50 ms between pulses. The routed controller draws 18.65 uA at 10 MHz at the typical corner with its inputs held, as in steady chopping, which the goals add to the transistor overhead: 188.3 uA at full scale and 197.2 uA at code 1 (overhead_low_code, 178.6 uA on transistors).

Four planted faults are caught in the same run: bit 7 given 127 units (`tests/faults/msb_short_unit.patch`, schematic and layout script alike) fails dnl_carry, the electrode short SL drawn with its widths and lengths exchanged (`tests/faults/short_switch_swapped.patch`) fails drift_cathodic with 62.8 mV at ff_hot (32.5 mV at tt and 24.5 mV at ss_cold), both pre-sets encoded as chopping (`tests/faults/preset_closes_low_side.patch`) fails logic_bench, and the n-well of S3_P tied to P1 in the layout script (`tests/faults/bridge_well_tie.patch`) fails LVS. The model bench under short_switch_swapped ran its transistor window in 161 to 162 s of analysis with 7047 to 7376 time points at the three corners (step statistics in its window.log), and the three faults' checks took 642 s together. The review runs, the crossings of the ranges among them, are in `doc/review_runs.rst`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines (`signoff help` describes it). It judges the benches, the layout, the model and the logic against the specification's rows in `signoff/driver.limits.toml`, `signoff/bridge.limits.toml` and `signoff/sink.limits.toml`, copies of the locked limits. `signoff/driver.toml` holds the driver's benches, own rows, goals and planted faults, `signoff/crossings.toml` the whole driver's load flatness at two crossings of the ranges that no corner makes (both share the blocks in `signoff/shared/driver.toml`), `signoff/bridge.toml` the drawn bridge, with its DRC, LVS and its row on the extracted bridge alone, and `signoff/sink.toml` the drawn sink, with its DRC, LVS, LEF, carry DNL and compliance on the extracted sink alone. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` would mean that everything that failed is listed, with its reason, in `signoff/pending`, which CI prints.

`signoff run --release` was last run on each configuration on a clean clone of commit 0914396, where it ended with `SIGNOFF PASS` for the bridge and for the driver; it was not run on commit 9f3fe8a. What still stands is the project's own list in `signoff/pending`, which the release bars do not judge: VTH leaves its 0.80 to 1.00 V window at the crossings of passives against transistors, although the comparator still trips at least 0.31 V above the sink's knee there and the model raises no flag on the nominal load (review runs); one pulse run takes longer than the 6 minutes of the plan, and the whole CI took 274 CPU-minutes on this machine against its 120; N holds about 3.6 pF against the plan's 2 pF; and two single-fault cases miss the 10 nA criterion (LS_STIM stuck closed at ff_hot, 22.2 nA in discharge, and the open electrode's recharge in the interphase), not mended yet.

## Quick start

On a fresh machine of the project's kind, these two commands do all the set-up (system packages, the controller build for the simulator, the bridge and sink layouts and their extraction, a Python environment with numpy, pytest and matplotlib). The first runs one full-scale pulse of the whole driver at the typical corner, says what it is running, and prints the pulse's figures and rows when the run ends (about 12 to 25 minutes on one core). The second runs the tests.

```
make pulse
make test
```

`make pulse CORNER=ss_cold` runs the pulse at another corner, `make bench BENCH=phase_gen CORNER=ss_cold` runs any bench at one corner, and `make signoff` runs the whole sign-off of every configuration. `make model CORNER=tt` runs the model bench (block figures, 100-pulse drift and the short transistor window, about 2 minutes), `make logic` runs the controller's bench and reset test in Icarus, and `make flow` runs the controller through the stock OpenROAD flow (about 2 minutes). `make figures` draws the datasheet's plots from the last sign-off run of the driver. `.ci/run` does what CI does: it builds everything from source, runs `make test` and runs `signoff run` on every configuration in `signoff/`, printing the CPU time of each.

The datasheet (`doc/datasheet.rst`) describes the pins, the operating conditions and how to run a pulse. Its table of every row (`doc/datasheet_rows.rst`) is written by `analysis/datasheet_table.py` from a sign-off run, and its plots by `analysis/figures.py`, both from the CI run named above.

## Benches and runs

| Bench | Circuit | Figures |
|---|---|---|
| pulse | whole driver from a long discharge, code 255, 10 us cathodic, 2 us interphase, 10 us anodic, 1 kOhm and 1 uF with 1 pF per pin | cathodic_ma, anodic_ma, cap_swing_v, flatness_pct (flatness_first_pct and flatness_chop_pct apart), junction_forward_v, overhead_ua, vb_excursion_mv, vcas_excursion_mv, vcas_shift_mv, period_current_pct |
| short_pulse | the pulse bench's driver and load over 2 us phases: 1.5 us armed, 2 us cathodic, 0.5 us interphase, 2 us anodic, at the crossings (crossings configuration) | as pulse, but overhead_ua |
| overhead | whole driver chopping for 2 us at code 1 | overhead_ua |
| test_open, test_nominal | whole driver in test mode on 100 kOhm or 1 kOhm with 1 uF | flag_cycles, false_flags (with vcas_shift_mv and period_current_pct of the nominal load's bursts) |
| clock_loss, vddl_loss | whole driver with the clock or VDDL lost 1 us into a cathodic phase | shorted_after_ns |
| preset_abort | whole driver with a cathodic request withdrawn in its pre-set | n_lowest_v, vb_kick_mv, electrode_charge_pc |
| powerup | whole driver while VDD rises from 0 in 2 us, VDDL and CLK absent | powerup_ramp_discharge, electrode_charge_pc |
| powerup_pulse | whole driver while VDD and IREF rise from 0 in 1 us, VDDL 2 us later, then 1.5 us armed and a 2 us full-scale cathodic phase asked for 25 us after the ramp | cathodic_ma |
| model | command: block figures at the corner (sink, reference, comparator, extracted bridge), the model over 100 biphasic and 100 cathodic-only pulses, and a short whole-driver window | drift_mv, drift_cathodic_mv, agreement_pct |
| logic | command: the controller's self-checking bench around the model, and its reset test, in Icarus | failures, reset_unknowns |
| flow | command: the controller through the stock OpenROAD flow on sky130hd, slow and fast corners with a 5% derate, power at typical | route_violations, slack_slow_ns, slack_fast_ns, current_ua |
| dnl | ref_mirror and dac_sink, N held at 1.2 V, one operating point at each of codes 0, 1, 127, 128 and 255 | carry_dnl_lsb, msb_ratio, fullscale_ua, vth_v |
| phase_gen | phase_gen through the level shifters, loaded by the bridge, a full-scale sink, the reference and the comparator, over a cathodic and an anodic phase | non-overlap, phase windows, first edge, phase end, strobe, watchdog |
| nonoverlap_mismatch | phase_gen chopping into the bridge, short | non-overlap under mismatch |
| comply_comp | comparator with its VTH from ref_mirror, N ramped 60 mV about VTH | offset, kickback |
| hfcs_bridge, bridge_switches, level_shift | one block with its next stage as load | capacitor swing, switch resistances, shifter delays |
| single_fault (review runs, `make single-faults`) | whole driver on a patched copy for each single fault: an electrode test, then a pulse of 2 us phases on 1 kOhm with its 1 uF shorted | charge_net_nc, charge_cathodic_nc, charge_anodic_nc, largest_current_ma, dc_rest_na, dc_interphase_na, dc_discharge_na, comply_flags, test_open_flags |

The whole-driver benches run the controller RTL (`rtl/drv_ctrl.sv`) inside ngspice through d_cosim and Icarus. Its outputs reach the level shifters through sky130_fd_sc_hd__buf_2 cells with real edges. The measurement scripts in `analysis/` read the tables that the decks write and print `name = value` lines.

The design review's runs are make targets (`review-first-edge`, `review-loads`, `review-edges`, `review-powerup`, `review-preset`, `review-duty`, `review-gap`, `review-phase`, `review-loss`, `mismatch`, `crossings` and `single-faults`), which use `benches/review.toml` where they need review-only benches or corners. Their results, failures too, are in `doc/review_runs.rst`. The review itself is in `doc/design_review.rst`, and the failures met while building are in `doc/design_notes.rst`.

## CI time

CI may run on a machine with 2 cores and stops at 120 minutes, so the whole CI is held to 120 CPU-minutes. The CI run of commit 9f3fe8a, alone on this machine's 8 cores, took 273.6 CPU-minutes (270.9 user and 2.7 system) and 3163 s of wall time, over that budget, which `signoff/pending` lists as ci_cpu_time. The bridge's sign-off took 80 CPU-seconds, the crossings' 711, the driver's 15317 and the sink's 204, and the build and the tests about 2 minutes. Earlier CI runs of the same benches, less the two added here, recorded 79.0 to 111.7 CPU-minutes (commits e7fefa1 to 3e2a903, on another machine of the project's kind). On this machine a lone phase_gen run at tt takes 133 to 137 s, against 126 s for the longest of them in the CI run of e7fefa1 with the cores shared, and a run takes 1.25 to 1.4 times as long while the other cores are busy (one nonoverlap_mismatch sample: 12.0 s alone, 14.6 to 15.5 s beside seven copies of itself or seven busy loops). The two benches added here, short_pulse at the two crossings and powerup_pulse at three corners, cost 26 of the 274 CPU-minutes. The solver settings tried to bring the sum down are in the design notes. The runs of the driver's sign-off, each a single ngspice, Icarus or OpenROAD run on one thread, took these wall times with the cores shared:

| Bench | Runs | Longest run | Sum of wall times |
|---|---|---|---|
| pulse | 4 (three corners and the 2.7 V row) | 1651 s | 105.8 min |
| nonoverlap_mismatch | 60 samples | 28 s | 21.8 min |
| test_nominal, test_open | 3 each | 301 s, 242 s | 25.8 min |
| clock_loss, vddl_loss | 3 each | 179 s, 182 s | 17.5 min |
| powerup_pulse | 3 | 297 s | 14.2 min |
| model | 3 | 296 s | 14.5 min |
| planted faults (short_switch_swapped's model bench, msb_short_unit's 90 dnl runs, the logic fault) | 3 checks | 642 s for the three together | 10.7 min |
| phase_gen | 3 | 198 s | 9.3 min |
| comply_comp | 3 and 30 samples | 19 s | 7.4 min |
| preset_abort | 3 | 120 s | 5.7 min |
| flow | 1 | 277 s | 4.6 min |
| overhead | 1 | 226 s | 3.8 min |
| powerup | 3 | 72 s | 3.4 min |
| dnl | 93 | 2 s | 2.1 min |
| level_shift, bridge_switches, logic | 4, 3, 1 | under 10 s | 0.5 min |

The crossings' two short_pulse runs took 338 and 357 s. The planted layout fault fails LVS and runs no bench. The single-fault cases (`make single-faults`, 35 runs of 2.5 to 10 minutes each) run outside CI, and the datasheet's section Single faults gives their table from the run that the review runs record.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits | one SPICE subcircuit a block, and the top level |
| rtl | the controller in SystemVerilog |
| model | the real-number model of the driver in SystemVerilog |
| flow | the controller's OpenROAD flow script, its configuration, constraints and report script |
| layout | the klayout.db scripts of the bridge and the sink, the drawing primitives, the picture script, the finger merge of the extracted netlists and the LEF script |
| benches | ngspice decks, and `review.toml` for the review runs |
| analysis | measurement scripts, the model and controller bench commands, and the datasheet's table and plot scripts |
| tests | tests of the scripts, their inputs in tests/cases, planted faults in tests/faults, and the single-fault cases' patches with the script that writes them in tests/single_faults |
| signoff | sign-off configurations, the locked limits and the pending list |
| doc | datasheet with its generated table and plots, design review, design notes, review runs and the layout picture |
