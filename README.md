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

The bridge is drawn (`layout/hfcs_bridge.py`) and signed off extracted. Its picture is `doc/hfcs_bridge_layout.png`.

## Status of this commit

The hold between phases (RP, S2, S3 and S4 closed, with the junction rows junction_forward and junction_forward_chopping), the model's switches measured alone with its N and swing agreement rows, the bridge's current paths and LEF view, and the drawn sink with its own configuration (`signoff/sink.toml`, DRC, LVS, LEF and the carry DNL on the extracted sink) were added after the CI run that the results below name. The CI run of commit 6835659, which also simulated the extracted sink in every driver bench, ended with SIGNOFF PASS for the bridge and the sink and SIGNOFF FAIL for the driver (load_flatness 11.90% and three model rows at ff_hot, 212 CPU-minutes), so the driver benches now simulate the sink's schematic again, which `signoff/pending` lists. No CI run of this commit is recorded yet, and the tables below still give the run of commit 0914396.

## Results

Every figure below comes from the sign-off run of `.ci/run` on a clean clone of commit 0914396 with an empty HOME, which ended with `SIGNOFF PASS` for both the bridge and the driver. The driver's benches simulate every analog block as transistors from its schematic, except the bridge, which is its extracted layout (Magic, capacitance only, parallel fingers merged). The controller runs as RTL in Icarus inside ngspice. The drift rows come from the real-number model, whose parameters the model bench measures on the blocks at the same corner. The corners are tt (3.6 V, 27 C, VDDL 1.8 V), ss_cold (3.0 V, -20 C, VDDL 1.60 V, resistors and capacitors high) and ff_hot (5.5 V, 85 C, VDDL 1.95 V, resistors and capacitors low). The datasheet (`doc/datasheet.rst`) has every row at every corner from the same run.

| Row | Limit | tt | ss_cold | ff_hot | Level |
|---|---|---|---|---|---|
| function_typical, function_corners (anodic_ma) | 0.95 to 1.05 mA | 1.005 | 1.003 | 1.014 | bridge extracted |
| fullscale (cathodic_ma) | 0.95 to 1.05 mA | 1.005 | 1.003 | 1.012 | bridge extracted |
| dnl_carry, 30 samples a corner | -0.5 to 0.5 LSB | -0.235 to 0.189 | -0.273 to 0.223 | -0.200 to 0.156 | schematic |
| cap_swing | at most 0.6 V | 0.500 | 0.445 | 0.577 | bridge extracted |
| cap_swing_bridge (bridge alone) | at most 0.6 V | 0.486 | 0.435 | 0.548 | extracted |
| load_flatness | at most 10% | 3.36 | 6.52 | 4.66 | bridge extracted |
| drift (100 biphasic pulses of 150 us at 20 Hz) | -50 to 50 mV | below 1e-15 | below 1e-15 | below 1e-15 | model |
| test_open (flag_cycles) | at most 10 cycles | 5 | 5 | 5 | bridge extracted |
| test_nominal at 3.0 V (false_flags) | 0 | 0 | 0 | 0 | bridge extracted |
| overhead, transistors | at most 200 uA | 170.8 | | | bridge extracted |
| overhead with the routed controller (goal) | at most 200 uA | 189.4 | | | sum |
| fullscale_2v7 (stretch) | 0.95 to 1.05 mA | | 1.003 | | bridge extracted |
| model_agreement | at most 2% | 0.058 | 0.300 | 0.729 | model against transistors |
| logic_bench, logic_reset | 0 failures, 0 unknowns | 0, 0 | | | RTL in Icarus |
| flow_routed, flow_slack_slow, flow_slack_fast | 0, at least 0 ns | 0 violations, 0.301 ns slow, 0.191 ns fast | | | routed controller |

Every row is met, and every own row of the design too. The conduction gap, read from the channel currents of S1 and S2 on the extracted bridge, is 0.557 to 0.738 ns (row conduction_gap), and N stays at 0.99 V or more around the edges (row conduction_gap_n). The drift is nil to the model's precision, because the passive discharge through the electrode short (270 to 347 Ohm) and the 1 kOhm load empties the 1 uF electrode with a time constant of about 1.3 ms against the 50 ms between pulses. The model's own figures over the 150 us pulses are 1.0024 to 1.0096 mA of mean cathodic current, 0.44 to 0.56 V of capacitor swing and N no lower than 1.27 V (ss_cold), with no compliance flag. The routed controller draws 18.65 uA at 10 MHz at the typical corner with its inputs held, as in steady chopping, which the goals add to the transistor overhead: 189.4 uA at full scale and 197.9 uA at code 1 (overhead_low_code, 179.3 uA on transistors).

Four planted faults are caught in the same run: bit 7 given 127 units (`tests/faults/msb_short_unit.patch`) fails dnl_carry, the electrode short SL drawn with its widths and lengths exchanged (`tests/faults/short_switch_swapped.patch`, schematic and layout alike) fails drift_cathodic with 62.8 mV at ff_hot, both pre-sets encoded as chopping (`tests/faults/preset_closes_low_side.patch`) fails logic_bench with 140 failed checks, and the n-well of S3_P tied to P1 in the layout script (`tests/faults/bridge_well_tie.patch`) fails LVS. The review runs, the crossings of the ranges among them, are in `doc/review_runs.rst`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines (`signoff help` describes it). It judges the benches, the layout, the model and the logic against the specification's rows in `signoff/driver.limits.toml` and `signoff/bridge.limits.toml`, copies of the locked limits. `signoff/driver.toml` holds the driver's benches, own rows, goals and planted faults, and `signoff/bridge.toml` the drawn bridge, with its DRC, LVS and its row on the extracted bridge alone. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` would mean that everything that failed is listed, with its reason, in `signoff/pending`, which CI prints.

`signoff run --release` on each configuration, on the same clean clone of commit 0914396 after its CI run, ended with `SIGNOFF PASS` for the bridge and for the driver, with the same figures. What still stands is the project's own list in `signoff/pending`, which the release bars do not judge: VTH leaves its 0.80 to 1.00 V window at the crossings of passives against transistors, although the comparator still trips at least 0.31 V above the sink's knee there and the model raises no flag on the nominal load (review runs), and one pulse run takes 8 to 10 minutes against the 6 of the plan after three recorded attempts (design notes).

## Quick start

On a fresh machine of the project's kind, these two commands do all the set-up (system packages, the controller build for the simulator, the bridge layout and its extraction, a Python environment with numpy, pytest and matplotlib). The first runs one full-scale pulse of the whole driver at the typical corner, says what it is running, and prints the pulse's figures and rows when the run ends (8 to 10 minutes on one core). The second runs the tests.

```
make pulse
make test
```

`make pulse CORNER=ss_cold` runs the pulse at another corner, `make bench BENCH=phase_gen CORNER=ss_cold` runs any bench at one corner, and `make signoff` runs the whole sign-off of both configurations. `make model CORNER=tt` runs the model bench (block figures, 100-pulse drift and the short transistor window, about 2 minutes), `make logic` runs the controller's bench and reset test in Icarus, and `make flow` runs the controller through the stock OpenROAD flow (about 2 minutes). `make figures` draws the datasheet's plots from the last sign-off run of the driver. `.ci/run` does what CI does: it builds everything from source, runs `make test` and runs `signoff run` on every configuration in `signoff/`, printing the CPU time of each.

The datasheet (`doc/datasheet.rst`) describes the pins, the operating conditions and how to run a pulse. Its table of every row (`doc/datasheet_rows.rst`) is written by `analysis/datasheet_table.py` from a sign-off run, and its plots by `analysis/figures.py`, both from the CI run named above.

## Benches and runs

| Bench | Circuit | Figures |
|---|---|---|
| pulse | whole driver from a long discharge, code 255, 10 us cathodic, 2 us interphase, 10 us anodic, 1 kOhm and 1 uF with 1 pF per pin | cathodic_ma, anodic_ma, cap_swing_v, flatness_pct (flatness_first_pct and flatness_chop_pct apart), junction_forward_v, overhead_ua, vb_excursion_mv, vcas_excursion_mv, vcas_shift_mv, period_current_pct |
| overhead | whole driver chopping for 2 us at code 1 | overhead_ua |
| test_open, test_nominal | whole driver in test mode on 100 kOhm or 1 kOhm with 1 uF | flag_cycles, false_flags (with vcas_shift_mv and period_current_pct of the nominal load's bursts) |
| clock_loss, vddl_loss | whole driver with the clock or VDDL lost 1 us into a cathodic phase | shorted_after_ns |
| preset_abort | whole driver with a cathodic request withdrawn in its pre-set | n_lowest_v, vb_kick_mv, electrode_charge_pc |
| powerup | whole driver while VDD rises from 0 in 2 us, VDDL and CLK absent | powerup_ramp_discharge, electrode_charge_pc |
| model | command: block figures at the corner (sink, reference, comparator, extracted bridge), the model over 100 biphasic and 100 cathodic-only pulses, and a short whole-driver window | drift_mv, drift_cathodic_mv, agreement_pct |
| logic | command: the controller's self-checking bench around the model, and its reset test, in Icarus | failures, reset_unknowns |
| flow | command: the controller through the stock OpenROAD flow on sky130hd, slow and fast corners with a 5% derate, power at typical | route_violations, slack_slow_ns, slack_fast_ns, current_ua |
| dnl | ref_mirror and dac_sink, N held at 1.2 V, one operating point at each of codes 0, 1, 127, 128 and 255 | carry_dnl_lsb, msb_ratio, fullscale_ua, vth_v |
| phase_gen | phase_gen through the level shifters, loaded by the bridge, a full-scale sink, the reference and the comparator, over a cathodic and an anodic phase | non-overlap, phase windows, first edge, phase end, strobe, watchdog |
| nonoverlap_mismatch | phase_gen chopping into the bridge, short | non-overlap under mismatch |
| comply_comp | comparator with its VTH from ref_mirror, N ramped 60 mV about VTH | offset, kickback |
| hfcs_bridge, bridge_switches, level_shift | one block with its next stage as load | capacitor swing, switch resistances, shifter delays |

The whole-driver benches run the controller RTL (`rtl/drv_ctrl.sv`) inside ngspice through d_cosim and Icarus. Its outputs reach the level shifters through sky130_fd_sc_hd__buf_2 cells with real edges. The measurement scripts in `analysis/` read the tables that the decks write and print `name = value` lines.

The design review's runs are make targets (`review-first-edge`, `review-loads`, `review-preset`, `review-duty`, `review-gap`, `review-phase`, `review-loss`, `mismatch` and `crossings`), which use `benches/review.toml` where they need review-only benches or corners. Their results, failures too, are in `doc/review_runs.rst`. The review itself is in `doc/design_review.rst`, and the failures met while building are in `doc/design_notes.rst`.

## CI time

CI may run on a machine with 2 cores and stops at 120 minutes, so the whole CI is held to 120 CPU-minutes. In the CI run of commit 0914396 on 8 cores, the bridge's sign-off took 39 CPU-seconds and the driver's 5568, 93 CPU-minutes together, and the whole run took 1078 s of wall time, of which the build and the tests took about 20 s. The runs of that sign-off, each a single ngspice, Icarus or OpenROAD run on one thread, took these wall times with the other runs sharing the 8 cores:

| Bench | Runs | Time of one run | Sum |
|---|---|---|---|
| pulse | 4 (three corners and the 2.7 V row) | 504 s at tt, 595 s at most | 35.7 min |
| clock_loss, vddl_loss | 3 each | 86 s, 81 s at tt | 9.4 min |
| nonoverlap_mismatch | 60 samples | 10 s at most | 8.8 min |
| test_open, test_nominal | 3 each | 85 s, 84 s at tt | 8.0 min |
| planted fault short_switch_swapped (the model bench again) | 3 | 157 s at tt, 179 s at most | 7.9 min |
| model | 3 | 108 s at tt, 128 s at most | 5.7 min |
| comply_comp | 3 and 30 samples | 7 s, 10 s at most | 4.4 min |
| phase_gen | 3 | 57 s | 2.8 min |
| dnl, and the planted fault msb_short_unit | 93 and 90 | 1 s | 2.4 min |
| preset_abort | 3 | 43 s at tt | 2.3 min |
| flow | 1 | 110 s | 1.8 min |
| overhead | 1 | 106 s | 1.8 min |
| powerup | 3 | 25 s | 1.3 min |
| hfcs_bridge (bridge configuration), bridge_switches, level_shift, logic, the logic fault | 3, 3, 4, 1, 1 | 7 s at most | 0.6 min |

The same sign-off on commit bdb008d, a row fewer, took 81 CPU-minutes, so the sum moves by about 15% with how the runs happen to share the cores. The planted layout fault fails LVS and runs no bench. One pulse run takes 8 to 10 minutes, over the 6 minutes of the plan, which stays listed in `signoff/pending`.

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
| tests | tests of the scripts, their inputs in tests/cases, and planted faults in tests/faults |
| signoff | sign-off configurations, the locked limits and the pending list |
| doc | datasheet with its generated table and plots, design review, design notes, review runs and the layout picture |
