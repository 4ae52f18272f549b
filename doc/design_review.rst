Design review
=============

The plan of the driver was reviewed twice before design work by reviewers who had
no part in it. They worked concrete cases through it and reported only faults that
they could show. The first table keeps each finding, the fix taken into the design
and the test or run that covers it. The figures quoted in the last column are in the
results table of the README and in the datasheet, each with the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Bits switched at the cascode gate with the DAC off between phases let 255
       mirror units dump their gate charge onto VB at each phase start, so the
       sink ran at 1.5 to 2 mA for several hundred ns.
     - serious
     - Each bit steers between N and a dump, first through a complementary
       cascode pair and now through a switch pair above a fixed-gate cascode
       (R30). The DAC is enabled into the dump before the first pre-set and
       stays on to the end of the pulse, VB and VCAS are decoupled, and
       kick-cancel devices on each bit's enable take back the mirrors' release.
       The first cut still left 7 to 17 mV on VB 200 ns after the enable, so the
       host arms the DAC with an interphase request at least 1.5 us ahead.
     - pulse bench: flatness_pct from the first edge of each phase, and
       vb_excursion_mv and vcas_excursion_mv over the pulse; after the test
       mode's two-cycle arm, rows test_arm_vcas_shift and
       test_arm_period_current (R32)
   * - R2
     - X and N floated between phases, so the first edge of a phase started from
       any level, and the load current settled with the load resistance times the
       capacitance at X, the pin and N.
     - serious
     - A pre-set cycle closes the coming low side with S1 and S3, so X sits at the
       electrode's idle voltage and N at X. The MIM bottom plates sit on P1 and P2.
     - pulse bench from a long discharge; ``make review-preset``, the pulse bench
       with X and N pulled to ground and to VDD before each phase
   * - R3
     - Losing VDDL or CLK inside a phase left the bridge in that phase with nothing
       to discharge the electrodes.
     - serious
     - A clock watchdog in phase_gen forces the discharge state after about 1 us
       without a clock edge, which also covers power-up without VDDL.
     - rows clock_loss_discharge and vddl_loss_discharge (electrodes within 20 mV
       inside 2 us), watchdog_time, watchdog_quiet and powerup_discharge, and
       powerup_ramp_discharge, the whole driver while VDD rises from 0 in 2 us
       with VDDL and CLK absent (discharge at every corner, 2.5 to 3.1 pC
       through the electrodes)
   * - R4
     - At ff_hot the 88.4 pF capacitor with 1.02 mA, duty error and first-edge
       charge swings 0.583 to 0.66 V against 0.60 V.
     - serious
     - N is pre-set to X, full scale is held within +2% at ff_hot and the phase
       windows within 0.5 ns of each other.
     - pulse bench cap_swing_v at every corner; row phase_windows;
       ``make review-duty``, the pulse bench at ff_hot with a 49% and a 51% clock
   * - R5
     - Up to 3 ns of non-overlap let the sink drain N out of saturation at every
       edge, so full scale read 3.4 to 5% low.
     - serious
     - The non-overlap is taken from the switch gates and held to 0.3 to 0.9 ns.
     - rows nonoverlap_min and nonoverlap_max (phase_gen bench at every corner);
       pulse bench fullscale and flatness at ss_cold
   * - R6
     - The kit's mult enters only the mismatch draw, so mult alone gives every bit
       one unit of current.
     - minor
     - Bit k is the kit device on unit geometry with m = 2^k and mult = 2^k.
     - row msb_weight (bit 7 against 128 times bit 0) and full scale at code 255
   * - R7
     - A 12 um2 unit passes 30 fixed samples only with 76 to 92% probability.
     - minor
     - Units of 24 um2.
     - row dnl_carry, 30 samples at every corner
   * - R8
     - A phase end through separate flops could close S3 while S1 and the low side
       are still closed.
     - minor
     - The controller ends a phase in three cycles (hold, low side open, short) and
       phase_gen drops STEER before S1 and S2 open.
     - row steer_first (phase_gen bench at every corner)
   * - R9
     - The first decision of a phase reads N as the pre-set left it.
     - minor
     - The controller ignores the first decision of each phase.
     - test_nominal at 3.0 V at every corner
   * - R10
     - CODE changed in the interphase unbalances the charge.
     - minor
     - CODE is latched when a pulse leaves discharge and held until it returns.
     - row logic_bench: the controller's bench checks CODE_ON every cycle with
       CODE changed in the interphase and in a phase (0 failures)
   * - R11
     - HS_RET opening at the edge where LS_RET closes pulls X to VDD.
     - minor
     - Every change opens switches a cycle before others close.
     - row logic_bench: the controller's bench checks every cycle of every case
       that no switch closes in the cycle in which another opens (0 failures);
       pulse bench anodic flatness
   * - S1
     - Unselected bits steered to a dump tied to VDD draw up to 1 mA of overhead at
       low codes, and the overhead row ran only at code 255.
     - serious
     - A bit whose code bit is 0 has both cascodes off for the whole pulse.
     - ``make review-low-code``, the pulse bench at code 1 printing overhead_ua
   * - S2
     - The level shifters were never run at high VDD over low VDDL, where the
       PMOS that the input must overpower is strongest.
     - serious
     - The shifter was sized for ss, -20 C, VDD 5.5 V, VDDL 1.60 V.
     - row shifter_crossing
   * - S3
     - overhead_ua left out the controller's supply current, since the controller
       runs as RTL.
     - serious
     - The routed controller's current at 10 MHz, from the OpenROAD flow at
       the typical corner with the inputs held as in steady chopping, is added
       to the transistor benches' overhead by two goals.
     - row controller_current (18.65 uA) and the goals
       overhead_with_controller_ua (189.4 uA) and
       overhead_low_code_with_controller_ua (197.9 uA)

Review of the first cut
-----------------------

The first cut was then read as a design review reads it: every netlist, bench and
document, and the waveforms of its sign-off run at each corner. The revised plan
went through one more independent review by reading and arithmetic. The second
table keeps those findings. Figures named as rows come from the sign-off run that
the README names. The others come from the review runs in ``doc/review_runs.rst``.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R12
     - About 5.2 pF at X, P1, P2, N and the pin had to fall 1.05 V at a phase's
       first edge, so the load current was 17.9% (tt) to 22.2% (ss_cold) low
       10 ns after it.
     - serious
     - The pre-set steers the DAC into N through S1 and S3 with the low side
       open, while RP and the replica RREP hold X where the load will hold it.
       At the first edge S1 opens, then RP opens and the low side closes.
     - row load_flatness on the extracted bridge at every corner, with
       flatness_first_pct printed apart; row low_side_after_s1; the first-edge
       design deck at 500 Ohm, 1 kOhm and 2 kOhm. Met: load_flatness 3.36% (tt), 6.52% (ss_cold) and 4.66% (ff_hot), of which 3.36, 6.52 and 3.10% after the first edge; the low side closes 0.89 to 1.32 ns after S1 is off. The deck reads -0.79 to +1.45% 10 ns after the first edge on 1 kOhm, +6.2% on 500 Ohm and -25.6% on 2 kOhm, which the datasheet states.
   * - R13
     - STEER led S1 by 0.6 to 1.0 ns at a phase end while the sink current takes
       0.9 to 2.9 ns to fall, so S1 and S2 opened with about 1 mA still on N.
     - serious
     - The DAC steers to its dump and chopping goes on for one more cycle before
       S1 and S2 open.
     - row phase_end_sink_clear (phase_gen bench with dac_sink as STEER's load,
       every corner). Met: the sink is under 10% 95.2 to 98.8 ns before S1 or S2 opens.
       A request withdrawn in the pre-set now ends through the same tail (row
       preset_abort_n, lowest N 1.07 V at ss_cold, against 0.10 V before the
       change, and the controller bench's phase-end checks).
   * - R14
     - The watchdog closed S3 and S4 directly, past the interlock.
     - minor
     - The forced discharge goes through the same interlocks, and outside
       chopping S3 and S4 are asked for only while both low sides are open,
       since with the extracted sink S4 could still race LS_RET there (design
       notes).
     - rows forced_discharge_order and forced_discharge_sink; rows
       clock_loss_discharge and vddl_loss_discharge. Met: S4 closes 0.75 to 1.66 ns after S2 and LS_RET are off, S2 opens with 0.02 to 3.8% of full scale left on N (row forced_discharge_sink), and the electrodes are shorted 366 to 1080 ns after the loss. With the extracted sink one run read -13.5 ns at ff_hot; after the fix the row reads 5.0 to 7.8 ns (CI run named in the README).
   * - R15
     - One decision kicked VTH by about 100 mV, and the offset against the real
       VTH was 60 to 78 mV at ff_hot against the 30 mV row.
     - serious
     - VTH carries 5.5 pF of MIM, a preamplifier keeps the latch's kick off N
       and VTH, and the bench takes VTH from ref_mirror and judges the offset
       against its undisturbed level.
     - rows comparator_offset and comparator_kickback at every corner,
       comparator_offset_mismatch with 30 samples at ff_hot. Met: offset 0.88 to 1.53 mV and kickback 0.40 to 1.97 mV over the corners, and up to 11.96 mV over the 30 samples.
   * - R16
     - The controller read only the decision at the rising CLK edge, so C2's
       headroom was never checked.
     - minor
     - The controller also captures COMP_LOW at the falling edge and checks both
       decisions of a cycle.
     - rows test_open and test_nominal at every corner, and the controller's
       bench with one capacitor alone too small in the model. Met: the open is
       flagged in 5 cycles and the nominal load raises no flag at 3.0 V, at
       every corner. The controller's bench found that one ramp alone too deep
       gave alternate low decisions that never set COMPLY_ERR, and the
       controller now counts two low decisions of one capacitor in a row too
       (design notes).
   * - R17
     - A longer arm cannot be taken in the electrode test without missing the
       10-cycle limit, so the bias residue stays in the test's first microsecond.
     - minor
     - The two-cycle arm stays.
     - rows test_nominal at 3.0 V and test_open at every corner. Met at every corner (5 cycles, no false flag).
   * - R18
     - phase_gen was 285 flat transistors off the 5 nm grid, with two devices
       that never conduct.
     - serious
     - phase_gen is written by hand from leaf cells, on grid, with no dead
       devices.
     - the phase_gen bench's rows at every corner and under mismatch
       (nonoverlap_max_mismatch at ss_cold, nonoverlap_min_mismatch at
       ff_hot, 30 samples each). Met: non-overlap 0.49 to 0.75 ns over the corners and 0.455 to 0.773 ns under mismatch, and every other phase_gen row met.
   * - R19
     - The non-overlap was read at 50% of VDD, while the conduction gap at
       ss_cold was 1.2 to 1.4 ns and N fell to 0.50 V in it.
     - minor
     - The gap and the lowest N are measured with the bridge as the load.
     - rows conduction_gap (the gap from the switches' channel currents) and
       conduction_gap_n (lowest N), both on the extracted bridge at every
       corner; ``make review-gap``, the same gap on the schematic bridge. Met:
       the gap is 0.557 to 0.738 ns and the lowest N 0.99 V at ss_cold; on the
       schematic the gap is 0.44 to 0.70 ns and N stays at 0.896 V or more.
   * - R20
     - CI took 176 CPU-minutes, over the 120 that a 2-core machine allows.
     - serious
     - DNL from operating points, the fault on a 2-second bench, short decks for
       the overhead at code 1 and the loss rows, KLU and 4 ns steps, and the
       extracted bridge's fingers merged.
     - the CPU time of every sign-off run, printed by ``.ci/run`` and recorded in
       the README. Met: 93 CPU-minutes in the CI run that the README names,
       with the model, the controller's bench and flow and four planted faults.
       One pulse run stays at 8 to 10 minutes against the 6 of the plan, which
       is listed as open.
   * - R21
     - After each edge N rose 0.34 to 0.47 V above the waiting P1 or P2,
       forward-biasing junctions of S1 and S2.
     - minor
     - S1 and S2 sit in the substrate with their n-wells on X, so no junction
       joins N to P1 or P2.
     - pulse bench junction_forward_v on the extracted bridge at every corner.
       Met: under 0.1 mV at every corner.

Review of the built driver
--------------------------

The built driver was read again with every row met and the bridge extracted, and
the revised plan went through one more review by reading and arithmetic. The
figures below come from ``signoff sim`` design runs of the named benches at tt,
ss_cold and ff_hot on commit 22e5ff5 and its successors (design notes), and from
the CI run of commit 6835659, as each entry says.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R22
     - X and N floated between phases, N up to 0.6 V over VDD at ff_hot.
     - serious
     - The hold: RP, S2, S3 and S4 closed with the sink in its dump, decoded in
       the mode register. A phase ends on S2 alone, RP closes as the low side
       opens, and S3 and S4 close a cycle later, after both low sides are open.
     - rows junction_forward and junction_forward_chopping (pulse bench),
       phase_end_order, phase_end_n_held and forced_discharge_hold (phase_gen
       bench). Design runs: 0.082, 0.077 and 0.094 V outside chopping and
       0.022, 0.010 and 0.040 V while chopping (tt, ss_cold, ff_hot); phase_gen
       rows met at all three corners.
   * - R23
     - The model took S3 and S4 in parallel, at half their resistance.
     - minor
     - Each switch measured alone.
     - rows model_n_agreement and model_swing_agreement (model bench), met at
       every corner in the model branch's runs (23.7 to 30.5 mV, 0.36 to
       0.81%), before the hold was merged. With the extracted sink the N row
       read 55.1 mV at ss_cold until the model took N's capacitance (R33); it
       then read 3.8 to 13.9 mV and the swing 0.34 to 1.37% (CI run of
       e7fefa1).
   * - R24
     - One via4 carried each capacitor's whole current.
     - serious
     - Via arrays and widths sized for each path's ff_hot current.
     - current table in the design notes (section Current paths in the
       bridge); bridge DRC, LVS and lef check, SIGNOFF PASS in the CI run of
       6835659.
   * - R25
     - A tail net a unit would leave 765 unmerged devices.
     - serious
     - Each unit's tail strapped to its bit's tail net.
     - LVS of the sink, SIGNOFF PASS in the CI run of 6835659, where the
       driver's sign-off on the extracted sink took 212 CPU-minutes. With the
       steering cell of R30 the whole CI of commit e7fefa1, the driver on the
       extracted sink, took 111.7 CPU-minutes (README).
   * - R26
     - msb_short_unit would not reach the extracted sink, and strap drops are
       invisible to an operating point.
     - serious
     - The fault patches the layout script too, and the script prints the
       strap-drop carry DNL.
     - planted fault in the driver configuration, written again for the new
       cell and caught in the CI run of e7fefa1; the layout script's strap-drop
       figure -0.0004 LSB against 0.05.
   * - R27
     - The single-fault criterion.
     - serious
     - DC judged on the 1 kOhm load with its 1 uF shorted, the clock running
       and the request held; a lost phase's return judged on the model.
     - ``make single-faults``, table in the datasheet (section Single faults):
       every case within 10 nA but the open electrode's interphase recharge
       (412 to 953 nA) and LS_STIM stuck closed at ff_hot (22.2 nA), both in
       signoff/pending; lost phases returned within 1e-13 mV (drift_cathodic).
   * - R28
     - The junction row let R21's case through and left out X against the pins.
     - serious
     - Peak forward bias at every instant, 0.3 V chopping and 0.2 V elsewhere.
     - rows junction_forward, junction_forward_chopping and hold_x_pin (model,
       about 150 mV after a 150 us phase).
   * - R29
     - Eight channels on a shared return.
     - minor
     - A series demultiplexer when the channels are built.
     - none until the eight channels are asked for.

Review of the extracted sink in the driver
------------------------------------------

With the sink's extracted netlist in every driver bench, the driver's sign-off
failed on the sink's bias under steering and on a planted fault's run time, and
the review of the plan's answer added five more faults (R32 to R36). The
figures below come from the CI run of commit e7fefa1 unless an entry names a
design run (design notes).

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R30
     - Each steering edge took the cascode gates' charge from VCAS, which fell
       45 to 65 mV and recovered with about 8 us.
     - serious
     - Each unit steers with a switch pair, driven rail to rail from VDD, above
       a cascode whose gate stays on VCAS. The drawn cell's remaining coupling of
       each steering edge into VB and VCAS is given back by two gate capacitors
       on SN.
     - rows steer_vcas_shift and steer_period_current (pulse bench): 2.85,
       1.89 and 6.19 mV and 0.074, 0.069 and 0.25% at tt, ss_cold and ff_hot;
       load_flatness 3.99, 6.82 and 5.56%; model_agreement 0.020 to 0.18% and
       model_n_agreement 3.8 to 13.9 mV; compliance 0.51 V at ss_cold at 3.0
       and 2.7 V (sink configuration), all met.
   * - R31
     - The planted fault short_switch_swapped's model run at ss_cold reached
       the bench's 20-minute limit with the extracted sink.
     - serious
     - Not reproduced here: the same window took 88 s on the commit of that run
       with the fault, and 67 s on the new sink (design notes). The model's
       window now logs the simulator's step statistics.
     - the CPU table of the README: the fault's model bench took 145, 126 and
       155 s at tt, ss_cold and ff_hot, its window 74.5 to 92.0 s of analysis
       with 7023 to 7390 time points, and the fault failed drift_cathodic at
       ff_hot (62.8 mV).
   * - R32
     - A unit that is off rests with its tail and drain at 0 V, so the enable
       lifts VB and VCAS.
     - serious
     - The kick-cancel devices on VB stay, shortened to 15.6 um for the test
       mode's two-cycle arm, and VCAS has its own cancel devices.
     - rows test_arm_vcas_shift and test_arm_period_current (test_nominal at
       3.0 V): 2.14, 1.31 and 3.51 mV and 0.045, 0.033 and 0.13%; test_nominal
       flags nothing at every corner.
   * - R33
     - N's capacitance takes part of the load current in every ramp, so no bias
       holds the current between edges within 0.5% of its mean.
     - serious
     - The row takes the load current averaged over each clock period. N holds
       3.5 to 3.7 pF with the sink and the bridge extracted against the plan's
       2 pF (signoff/pending), and the model takes it in (block figure c_n).
     - row steer_period_current as in R30; the model's c_n of 3.51 to 3.73 pF
       in the same run; n_capacitance in signoff/pending.
   * - R34
     - The standby mode had no wake-up budget.
     - serious
     - Taken up with the standby mode.
     - none until the standby mode is built.
   * - R35
     - The reference's row cannot be taken on ref_mirror alone.
     - minor
     - The reference's bench takes VB from the drawn sink when it is drawn;
       crossing_vth stays open.
     - none until the reference is drawn; crossing_vth in signoff/pending.
   * - R36
     - Standby came after the blocks that it changes are signed off.
     - minor
     - Standby comes before the reference and the comparator are drawn.
     - none until the standby mode is built.

Findings on the signed-off driver
---------------------------------

These were found with every row met, by whole-driver runs at crossings of the
ranges and after power-up, and by reading the datasheet as a user.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - R37
     - Slow devices at 85 C and 3.0 V, resistors high: RREP started X 0.44 V low,
       12.2% over the setting after the first edge.
     - serious
     - RREP shortened to 7.9 um.
     - crossings rows load_flatness_slow_hot and load_flatness_fast_passives_high.
   * - R38
     - The datasheet omitted the pins' 1 pF and a wait after power-up.
     - serious
     - Both stated; wait 25 us.
     - row powerup_first_pulse; make review-edges and review-powerup.
