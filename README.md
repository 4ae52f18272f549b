# geopulsedriver

geopulsedriver is a transistor-level SKY130 hard macro that drives the electrodes of an implantable phrenic-nerve pacer. It sinks a programmed current of up to 1 mA (8 bits, 3.922 uA per step) in biphasic pulses. The sink current is chopped at 10 MHz between two on-chip 100 pF MIM blocking capacitors (high-frequency current switching). One capacitor carries the load current for half a clock period while the other is shorted, so neither ever holds more than one half-period of charge and no DC path can reach the electrodes. After each pulse the electrodes are shorted to discharge them passively, and a test mode checks the electrode path for an open.

The analog blocks run from VDD (3.0 to 5.5 V) on 5 V devices of the PDK. A small controller runs from VDDL (1.8 V) and reaches them through level shifters.

```
             VDD ───────────┬──────────────┐
                       HS_STIM (P)     HS_RET (P)
  E_STIM pin ──────────────┼───── SL ─────┼────────── E_RET pin
                       LS_STIM (TG)    LS_RET (TG)
                            └──────┬───────┘
                                   X
                    ┌──────────────┴──────────────┐
               C1 100 pF (X to P1)           C2 100 pF (X to P2)
           S3: P1─X   S1: P1─N           S4: P2─X   S2: P2─N
                    └──────────────┬──────────────┘
                                   N ──► comply_comp ──► COMP_LOW
          dac_sink: 8 bits steered between N and a dump ◄── VB, VCAS ◄── ref_mirror ◄── IREF
   CLK ──► phase_gen (non-overlap, ordering, clock watchdog) ──► bridge gates, DAC steering
   drv_ctrl (VDDL) ──► 15 level shifters ──► phase_gen, DAC code
```

## Results

Every figure below is from the schematic (first cut, every analog block as transistors, the controller RTL in Icarus). No block is drawn yet, so nothing is from an extracted layout, and the model is not built yet. The corners are tt (3.6 V, 27 C, VDDL 1.8 V), ss_cold (3.0 V, -20 C, VDDL 1.60 V, resistors and capacitors high) and ff_hot (5.5 V, 85 C, VDDL 1.95 V, resistors and capacitors low). Every figure comes from the sign-off run of `.ci/run` on a clean clone of commit 915e66e, whose circuits and benches are those of this release.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| function_typical, function_corners (anodic_ma) | 0.95 to 1.05 mA | 1.004 | 1.002 | 1.013 | met |
| fullscale (cathodic_ma) | 0.95 to 1.05 mA | 1.003 | 1.002 | 1.011 | met |
| dnl_carry, range of 30 samples | -0.5 to 0.5 LSB | -0.197 to 0.262 | -0.232 to 0.294 | -0.156 to 0.240 | met |
| cap_swing | at most 0.6 V | 0.509 | 0.454 | 0.581 | met on the schematic, extraction pending |
| load_flatness | at most 10% | 17.9 | 22.2 | 16.7 | missed, pending |
| drift | -50 to 50 mV | | | | model not built, pending |
| test_open (flag_cycles) | at most 10 cycles | 6 | 6 | 6 | met |
| test_nominal at 3.0 V (false_flags) | 0 | 0 | 0 | 0 | met |
| overhead | at most 200 uA | 140.4 | | | met (includes a 20 uA controller estimate) |
| fullscale_2v7 (stretch) | 0.95 to 1.05 mA | 1.001 | 1.001 | 1.002 | printed, gates nothing |
| model_agreement | at most 2% | | | | model not built, pending |
| logic_bench, logic_reset, flow rows | 0 failures, 0 unknowns, routed with no negative slack | | | | not built, pending |
| overhead_low_code (own row, code 1) | at most 200 uA | 147.9 | | | met |
| nonoverlap_min, nonoverlap_max (own rows) | 0.3 to 0.9 ns | 0.683 to 0.714 | 0.817 to 0.973 | 0.311 to 0.542 | maximum missed at ss_cold, pending |
| clock_loss_discharge, vddl_loss_discharge (own rows) | at most 2000 ns | 683 | 1064 | 356 | met |
| shifter_crossing (own row, ss, -20 C, 5.5 V over 1.60 V) | toggles | | toggles | | met |

The other own rows (switch resistance, comparator offset and kickback, shifter delays, phase windows, watchdog) are met at every corner in the same CI run. The review runs are in `doc/review_runs.rst`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines (`signoff help` describes it). It judges the benches, the layout and the logic against the specification's rows in `signoff/driver.limits.toml`, a copy of the locked limits. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed, with its reason, in `signoff/pending`, which CI prints.

## Quick start

On a fresh machine of the project's kind, these two commands do all the set-up (system packages, the controller build for the simulator, a Python environment with numpy, pytest and matplotlib). The first runs the full-scale pulse bench at the typical corner and prints its figures, the second runs the tests.

```
make pulse
make test
```

`make bench BENCH=phase_gen CORNER=ss_cold` runs one bench at one corner, and `make signoff` runs the whole sign-off. `.ci/run` does what CI does: it builds everything from source, runs `make test` and runs `signoff run` on every configuration in `signoff/`.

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

Each active phase starts with a pre-set cycle that closes the phase's low side with S1 and S3, so that X sits at the electrode's idle voltage and N at X. Chopping then starts at the next falling CLK edge. CLK high closes S1 and S4, CLK low closes S2 and S3, and the phase generator holds 0.3 to 0.9 ns of non-overlap between the gates. A phase ends in three cycles (sink to its dump and S1 to S4 open, low side open, capacitors shorted), and every change opens switches one cycle before others close.

The comparator decides at every CLK edge whether N has fallen below its threshold (0.80 to 1.00 V), just before the bridge switches. The controller ignores the first decision of each phase. In test mode a rising TEST edge in discharge runs code 255 for up to eight cycles of each phase, and two consecutive low decisions set TEST_OPEN.

If no CLK edge reaches the phase generator for about 1 us (VDDL or the clock lost), it forces the discharge state on its own.

## Benches and runs

| Bench | Circuit | Figures |
|---|---|---|
| pulse | whole driver from a long discharge, code 255, 10 us cathodic, 2 us interphase, 10 us anodic, 1 kOhm and 1 uF with 1 pF per pin | cathodic_ma, anodic_ma, cap_swing_v, flatness_pct, overhead_ua, vb_excursion_mv, vcas_excursion_mv |
| dnl | ref_mirror and dac_sink, N held at 1.2 V, codes 0, 1, 127, 128, 255 | carry_dnl_lsb, msb_ratio, fullscale_ua |
| test_open, test_nominal | whole driver in test mode on 100 kOhm or 1 kOhm with 1 uF | flag_cycles, false_flags |
| clock_loss, vddl_loss | whole driver with the clock or VDDL lost 3 us into a cathodic phase | shorted_after_ns |
| phase_gen, level_shift, comply_comp, hfcs_bridge | one block with its next stage as load | non-overlap, delays, offset, switch resistance |

The whole-driver benches run the controller RTL (`rtl/drv_ctrl.sv`) inside ngspice through d_cosim and Icarus. Its outputs reach the level shifters through sky130_fd_sc_hd__buf_2 cells with real edges. The measurement scripts in `analysis/` read the tables that the decks write and print `name = value` lines.

The design review's runs are make targets (`review-preset`, `review-duty`, `review-low-code`, `review-phase`, `review-loss`). Their results, failures too, are in `doc/review_runs.rst`. The review itself is in `doc/design_review.rst`, and the failures met while building are in `doc/design_notes.rst`.

Run times at tt, each a single ngspice run on one thread in the CI run of commit 29e6de6 (the same circuits, the host inputs then wired in each deck) with the other benches sharing the 8 cores, are below. The pulse bench is over its 6 minute budget (see `doc/design_notes.rst`).

| Bench | Run time at tt |
|---|---|
| pulse | 644 s |
| test_open, test_nominal | 123 s, 140 s |
| clock_loss, vddl_loss | 171 s, 178 s |
| dnl, one mismatch sample | 16 s |
| comply_comp | 38 s |
| phase_gen, hfcs_bridge, level_shift | 10 s, 4 s, 2 s |

The CI run of commit 915e66e took 1590 s (27 minutes) on 8 cores, within the 30 minute aim. It ended with `SIGNOFF OPEN`: every row that failed is in `signoff/pending`, function_typical is met, and the planted fault (bit 7 given 127 units, `tests/faults/msb_short_unit.patch`) fails dnl_carry as it must.

## Layout of the repository

| Folder | Content |
|---|---|
| circuits | one SPICE subcircuit a block, and the top level |
| rtl | the controller in SystemVerilog |
| benches | ngspice decks |
| analysis | measurement scripts |
| tests | tests of the measurement scripts, and planted faults in tests/faults |
| signoff | sign-off configuration, the locked limits and the pending list |
| doc | design review, design notes and review runs |
