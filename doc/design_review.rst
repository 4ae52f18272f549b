Design review
=============

The plan of the driver was reviewed twice before design work by reviewers who had
no part in it. They worked concrete cases through it and reported only faults that
they could show. The table keeps each finding, the fix taken into the design and
the test or run that covers it. The figures quoted in the last column are in the
results table of the README, each with the run that made it.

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
     - Each bit steers between N and a dump through a complementary cascode pair.
       The DAC is enabled into the dump before the first pre-set and stays on to
       the end of the pulse, and VB and VCAS are decoupled. The first cut still
       leaves a residue of 7 to 17 mV on VB 200 ns after the enable, so the host
       arms the DAC with an interphase request at least 1.5 us ahead.
     - pulse bench: flatness_pct from the first edge of each phase, and
       vb_excursion_mv and vcas_excursion_mv over the pulse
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
       inside 2 us), watchdog_time, watchdog_quiet and powerup_discharge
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
     - controller bench with a code change inside a pulse (comes with the
       controller's self-checking bench, listed as pending)
   * - R11
     - HS_RET opening at the edge where LS_RET closes pulls X to VDD.
     - minor
     - Every change opens switches a cycle before others close.
     - controller bench (pending); pulse bench anodic flatness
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
     - overhead_ua adds the 20 uA controller budget as a stated estimate
       until the routed controller's power is known.
     - pulse bench controller_estimate_ua; the routed power is pending
