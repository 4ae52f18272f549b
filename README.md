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

## Results

Every figure below comes from the sign-off run of `.ci/run` on a clean clone of commit 126bfb3 with an empty HOME, which ended with `SIGNOFF PASS` for the bridge and `SIGNOFF OPEN` for the driver. The driver's benches simulate every analog block as transistors from its schematic, except the bridge, which is its extracted layout (Magic, capacitance only, parallel fingers merged). The controller runs as RTL in Icarus. The model is not built yet. The corners are tt (3.6 V, 27 C, VDDL 1.8 V), ss_cold (3.0 V, -20 C, VDDL 1.60 V, resistors and capacitors high) and ff_hot (5.5 V, 85 C, VDDL 1.95 V, resistors and capacitors low).

| Row | Limit | tt | ss_cold | ff_hot | Level | State |
|---|---|---|---|---|---|---|
| function_typical, function_corners (anodic_ma) | 0.95 to 1.05 mA | 1.005 | 1.003 | 1.014 | bridge extracted | met |
| fullscale (cathodic_ma) | 0.95 to 1.05 mA | 1.005 | 1.003 | 1.012 | bridge extracted | met |
| dnl_carry, range of 30 samples | -0.5 to 0.5 LSB | 90 samples from -0.273 to +0.223 | | | schematic | met |
| cap_swing | at most 0.6 V | 0.500 | 0.445 | 0.577 | bridge extracted | met |
| cap_swing_bridge (bridge alone) | at most 0.6 V | 0.486 | 0.435 | 0.548 | extracted | met |
| load_flatness | at most 10% | 3.36 | 6.52 | 4.66 | bridge extracted | met |
| drift | -50 to 50 mV | | | | model | not built, pending |
| test_open (flag_cycles) | at most 10 cycles | 5 | 5 | 5 | bridge extracted | met |
| test_nominal at 3.0 V (false_flags) | 0 | 0 | 0 | 0 | bridge extracted | met |
| overhead | at most 200 uA | 190.8 | | | bridge extracted | met (includes a 20 uA controller estimate) |
| fullscale_2v7 (stretch) | 0.95 to 1.05 mA | | 1.003 | | bridge extracted | printed, gates nothing |
| model_agreement | at most 2% | | | | model | not built, pending |
| logic_bench, logic_reset, flow rows | 0 failures, 0 unknowns, routed with no negative slack | | | | logic | not built, pending |

The driver's own rows, every one met:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| flatness after the first edge, in steady chopping (printed, pulse bench) | | 3.36, 2.99 | 6.52, 2.71 | 3.10, 4.66 |
| overhead_low_code (code 1) | at most 200 uA | 199.3 | | |
| nonoverlap_min, nonoverlap_max | 0.3 to 0.9 ns | 0.602 to 0.656 | 0.683 to 0.751 | 0.491 to 0.531 |
| nonoverlap_max_mismatch, nonoverlap_min_mismatch (30 samples) | 0.3 to 0.9 ns | | up to 0.773 | down to 0.455 |
| phase_end_sink_clear (sink under 10% before S1 or S2 opens) | at least 0 ns | 96.6 | 95.2 | 98.8 |
| low_side_after_s1 (first edge) | at least 0 ns | 1.12 | 1.32 | 0.89 |
| conduction_gap_n (lowest N at the edges) | at least 0.75 V | 1.76 | 0.99 | 3.85 |
| forced_discharge_order (watchdog) | at least 0 ns | 1.36 | 1.66 | 0.75 |
| forced_discharge_sink (sink left on N when the watchdog opens S2) | at most 10% | 0.04 | 0.02 | 3.79 |
| watchdog_time | 300 to 1500 ns | 692 | 1070 | 368 |
| clock_loss_discharge, vddl_loss_discharge | at most 2000 ns | 699 | 1080 | 366 |
| comparator_offset, comparator_kickback | at most 30 mV, 10 mV | 0.88, 0.72 | 1.09, 0.40 | 1.53, 1.97 |
| comparator_offset_mismatch (30 samples) | at most 30 mV | | | up to 11.96 |
| vth_window | 0.80 to 1.00 V | 0.889 | 0.895 | 0.902 |
| switch_high_side, switch_low_side, switch_capacitor | 50, 60, 60 Ohm | | 38.3, 53.2, 53.0 (worst) | |

The pulse bench also prints junction_forward_v, the largest forward bias of any capacitor-switch junction, which is under 0.1 mV at every corner. The other own rows (phase windows, strobe lead, STEER lead, watchdog quiet, power-up discharge, shifter delays and crossing, msb_weight) are met at every corner in the same run. Both planted faults are caught: bit 7 given 127 units (`tests/faults/msb_short_unit.patch`) fails dnl_carry, and the n-well of S3_P tied to P1 in the layout script (`tests/faults/bridge_well_tie.patch`) fails LVS. The review runs, the crossings of the ranges among them, are in `doc/review_runs.rst`. The 2 kOhm load reads 23% low 10 ns after each phase's first edge there, because the replica stands for the 1 kOhm bench load.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines (`signoff help` describes it). It judges the benches, the layout and the logic against the specification's rows in `signoff/driver.limits.toml` and `signoff/bridge.limits.toml`, copies of the locked limits. `signoff/driver.toml` holds the driver's benches and own rows, and `signoff/bridge.toml` the drawn bridge, with its DRC, LVS and its row on the extracted bridge alone. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed, with its reason, in `signoff/pending`, which CI prints.

## Quick start

On a fresh machine of the project's kind, these two commands do all the set-up (system packages, the controller build for the simulator, the bridge layout and its extraction, a Python environment with numpy, pytest and matplotlib). The first runs one full-scale pulse of the whole driver at the typical corner, says what it is running, and prints the pulse's figures and rows when the run ends (about 11 minutes on one core). The second runs the tests.

```
make pulse
make test
```

`make pulse CORNER=ss_cold` runs the pulse at another corner, `make bench BENCH=phase_gen CORNER=ss_cold` runs any bench at one corner, and `make signoff` runs the whole sign-off of both configurations. `.ci/run` does what CI does: it builds everything from source, runs `make test` and runs `signoff run` on every configuration in `signoff/`, printing the CPU time of each.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 5.5 V | bridge, DAC, phase generator, comparator |
| VDDL | supply | 1.60 to 1.95 V | controller and the low side of the level shifters |
| IREF | input | analog | bench current of 7.843 uA (2 LSB) into a cascoded diode |
| CLK | input | VDDL | 10 MHz chopping and controller clock, 50% duty |
| RST_N | input | VDDL | asynchronous reset, low puts the bridge in discharge |
| PHASE[1:0] | input | VDDL | 00 discharge, 01 cathodic, 10 anodic, 11 interphase, sampled at the rising CLK edge |
| CODE[7:0] | input | VDDL | amplitude, latched when a pulse leaves discharge and held until it returns |
| TEST | input | VDDL | a rising edge in discharge starts the electrode test |
| E_STIM, E_RET | analog | 0 to VDD | stimulating and return electrodes |
| COMPLY_ERR | output | VDDL | two consecutive low-headroom decisions in an active phase, cleared when the next phase starts |
| TEST_DONE, TEST_OPEN | output | VDDL | test finished, open electrode found |

The transistor-level top (`circuits/hfcs_driver.spice`) holds the analog blocks and the level shifters. Its control inputs are the controller's outputs: the latched code gated by the DAC enable (CODE0 to CODE7) and the switch requests HS_STIM, HS_RET, LS_STIM, LS_RET, SL, CHOP and PRESET.

## Operation

A pulse leaves discharge when PHASE asks for anything else. The controller then latches CODE, enables the selected bits into their dump and opens SL. Because the DAC's bias takes about 1.5 us to settle after the enable, you should ask for interphase (11) at least 1.5 us before the first active phase. The controller waits at least two cycles in any case.

Each active phase starts with a pre-set cycle. The phase's high side is already on, S1 and S3 are closed, the sink is steered into N, and the replica switch RP joins X to VDD through RREP, a kit poly resistor that stands for the electrode. X, P1, P2 and N settle where the load will hold them while the low side is still open, so no current reaches the electrodes in the pre-set. At the first falling CLK edge S1 opens, then RP opens and the low side closes, and S2 closes. From then on CLK high closes S1 and S4 and CLK low closes S2 and S3, and every closing gate waits until the opening gate has crossed its off level. The non-overlap is 0.49 to 0.75 ns over the corners.

A phase ends in four cycles. The sink is steered into its dump while chopping goes on for one more cycle, then S1 and S2 open, then the low side opens, then S3 and S4 close. Every change of state opens switches one cycle before others close.

The comparator decides at every CLK edge, from N at the end of the capacitor ramp, whether N has fallen below VTH (0.89 to 0.90 V over the corners). The controller reads the decisions of both half-periods and ignores the first pair of each phase. In test mode a rising TEST edge in discharge runs code 255 for up to eight cycles of each phase, and two consecutive low decisions set TEST_OPEN.

If no CLK edge reaches the phase generator for 0.37 to 1.07 us (VDDL or the clock lost), it forces the discharge state on its own. It steers the sink into its dump first and opens S1 and S2 18 to 31 ns later, and then closes S3 and S4 only after S1, S2 and the low sides are off.

The replica stands for the 1 kOhm bench load. On other loads the first 10 to 20 ns of each phase settle with the load resistance, so the load current 10 ns after the first edge is 6% high on 500 Ohm and 14% and 26% low on 1.5 kOhm and 2 kOhm (first-edge review run at tt).

## Benches and runs

| Bench | Circuit | Figures |
|---|---|---|
| pulse | whole driver from a long discharge, code 255, 10 us cathodic, 2 us interphase, 10 us anodic, 1 kOhm and 1 uF with 1 pF per pin | cathodic_ma, anodic_ma, cap_swing_v, flatness_pct (flatness_first_pct and flatness_chop_pct apart), junction_forward_v, overhead_ua, vb_excursion_mv, vcas_excursion_mv |
| overhead | whole driver chopping for 2 us at code 1 | overhead_ua |
| test_open, test_nominal | whole driver in test mode on 100 kOhm or 1 kOhm with 1 uF | flag_cycles, false_flags |
| clock_loss, vddl_loss | whole driver with the clock or VDDL lost 1 us into a cathodic phase | shorted_after_ns |
| dnl | ref_mirror and dac_sink, N held at 1.2 V, one operating point at each of codes 0, 1, 127, 128 and 255 | carry_dnl_lsb, msb_ratio, fullscale_ua, vth_v |
| phase_gen | phase_gen through the level shifters, loaded by the bridge, a full-scale sink, the reference and the comparator, over a cathodic and an anodic phase | non-overlap, phase windows, first edge, phase end, strobe, watchdog |
| nonoverlap_mismatch | phase_gen chopping into the bridge, short | non-overlap under mismatch |
| comply_comp | comparator with its VTH from ref_mirror, N ramped 60 mV about VTH | offset, kickback |
| hfcs_bridge, level_shift | one block with its next stage as load | switch resistances, capacitor swing, shifter delays |

The whole-driver benches run the controller RTL (`rtl/drv_ctrl.sv`) inside ngspice through d_cosim and Icarus. Its outputs reach the level shifters through sky130_fd_sc_hd__buf_2 cells with real edges. The measurement scripts in `analysis/` read the tables that the decks write and print `name = value` lines.

The design review's runs are make targets (`review-first-edge`, `review-loads`, `review-preset`, `review-duty`, `review-gap`, `review-phase`, `review-loss`, `mismatch` and `crossings`), which use `benches/review.toml` where they need review-only benches or corners. Their results, failures too, are in `doc/review_runs.rst`. The review itself is in `doc/design_review.rst`, and the failures met while building are in `doc/design_notes.rst`.

## CI time

CI may run on a machine with 2 cores and stops at 120 minutes, so the whole CI is held to 120 CPU-minutes. In the CI run of commit 126bfb3 on 8 cores, the bridge's sign-off took 769 CPU-seconds and the driver's 4973, 96 CPU-minutes together, and the whole run took 1101 s of wall time, of which the build and the tests took 23 s. The runs of that sign-off, each a single ngspice run on one thread, took these wall times with the other runs sharing the 8 cores:

| Bench | Runs | Time of one run | Sum |
|---|---|---|---|
| pulse | 4 (three corners and the 2.7 V row) | 622 s at tt, 667 s at most | 42.3 min |
| hfcs_bridge, extracted as Magic writes it (bridge configuration) | 3 | 217 s at tt, 314 s at most | 12.4 min |
| test_open, test_nominal | 3 each | 136 s, 132 s at tt | 12.8 min |
| nonoverlap_mismatch | 60 samples | 14 s at most | 9.6 min |
| clock_loss, vddl_loss | 3 each | 57 s, 62 s at tt | 6.3 min |
| comply_comp | 3 and 30 samples | 7 s | 3.9 min |
| phase_gen | 3 | 73 s at tt | 3.5 min |
| overhead | 1 | 92 s | 1.5 min |
| dnl | 3 and 90 samples | 1 s | 1.2 min |
| hfcs_bridge (merged), level_shift | 3, 4 | 4 s, 2 s at tt | 0.3 min |

The planted faults rerun their rows on top of these. One pulse run takes 10 to 11 minutes, over the 6 minutes of the plan, which stays listed in `signoff/pending`.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits | one SPICE subcircuit a block, and the top level |
| rtl | the controller in SystemVerilog |
| layout | the bridge's klayout.db script, its picture script, and the finger merge of its extracted netlist |
| benches | ngspice decks, and `review.toml` for the review runs |
| analysis | measurement scripts |
| tests | tests of the scripts, their inputs in tests/cases, and planted faults in tests/faults |
| signoff | sign-off configurations, the locked limits and the pending list |
| doc | design review, design notes, review runs and the layout picture |
