Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix.
Where a figure is quoted, the run that gave it is named.

Controller in the simulator
---------------------------

Double clock edges in Icarus
   The controller counted two cycles for every clock period. The input bridge had
   separate low and high thresholds, and Icarus reads the 0 to x and x to 1 steps
   through the unknown band as two posedges. Both thresholds of ``logic_in`` are now
   VDDL/2. Seen with a 4-bit counter in a d_cosim deck, which also showed that vector
   bits reach the node list most significant first.

Transient step capped at the print step
   A 0.6 us slice of the test-mode bench took 40 s, because ngspice caps the
   largest step at the print step and the decks asked for 0.1 ns. The whole-driver
   decks now ask for 1 ns and let breakpoints and the truncation error set the
   step near edges (hand run of the test_open deck at tt, 1.2 us in 28 s).

Reference and sink
------------------

VCAS collapse at enable
   Enabling 255 units into the dump charged every cascode gate from a 4 uA branch,
   and VCAS fell to 0.2 V, which pushed VB up by 0.26 V (hand run at tt of an
   enable deck on ref_mirror and dac_sink, kept outside the project). VCAS now
   carries 40 pF of MIM.

VB kick at enable
   The mirror units leaving triode released their gate charge onto VB, which moved
   by 156 mV and settled with a 580 ns time constant (the same hand run). Dummy gate capacitors that
   invert with each bit's select line take most of that charge back. What remains
   (7 mV at ss_cold, 17 mV at ff_hot after 200 ns, the enable deck at those corners)
   fades with about 550 ns, so you must arm the DAC by asking for interphase at
   least 1.5 us before the first active phase. The pulse bench does so.

VTH spread over corners
   A single long-channel diode for the VCAS branch gave VTH from 0.69 to 0.88 V over
   the corners (hand runs of the dnl bench at tt, ss_cold and ff_hot). VCAS is now built from a replica diode over a poly foot resistor,
   whose corner trends cancel, and VTH comes from a wide follower with a poly
   shift. The spread is 13 mV (dnl bench at tt, ss_cold and ff_hot).

DNL bench time
   The transient dnl bench took 16 s a sample, so its 90 samples and the planted
   fault's 93 reruns cost about 48 CPU-minutes of CI. The codes are now
   operating points, 1.8 s a sample with the same full scale and a carry DNL of
   0.000 LSB without mismatch (dnl bench at tt), so the fault stays aimed at
   dnl_carry.

Carry DNL read the bias settling
   The first dnl bench held each code for 2 us. At ff_hot the step from code 127
   to 128 left VB still moving at the end of the plateau, and the carry DNL read
   +0.61 LSB without mismatch and up to +0.81 LSB over 30 samples (first full
   sign-off run). The bias residue decays with about 550 ns, so the plateaus are
   now 6 us and the last microsecond is averaged. The same corner then reads
   +0.02 LSB (``signoff sim`` of the dnl bench at ff_hot without mismatch).

Bridge and comparator
---------------------

Transmission gates too weak at mid-rail
   Plain transmission gates with the NMOS body at VSS measured about 165 Ohm for
   100/100 um at ss_cold with the switched node at mid-rail (hand run of the
   hfcs_bridge bench on the first cut), so 60 Ohm would have
   needed 4 pF of switched gate. Each S1 to S4 NMOS now sits in its own p-well in
   deep n-well, tied to its lower node (N, P1 or P2), and each PMOS n-well is tied
   to its higher node. This holds while P1 and P2 stay at or above N and X at or
   above P1 and P2, which the chopping keeps.

S1 worst point above X
   The worst resistance of S1 falls at N near 2.1 V. The first cut read 86.6 Ohm at
   ss_cold there (hfcs_bridge bench at ss_cold). The PMOS was widened from 12 to 20 fingers (52.5 Ohm, hfcs_bridge
   bench at ss_cold).

Comparator kickback
   With 2 um by 1 um input devices one decision moved N by 15.1 mV at ff_hot
   (comply_comp bench at ff_hot on the first sizes).
   Inputs of 1 um by 1 um bring it to 7.5 mV (comply_comp bench at ff_hot).

Comparator offset under mismatch
   The first cut judged the offset against a threshold fed from 100 kOhm and 5 pF.
   Fed from ref_mirror, one decision kicked VTH by tens of millivolts, and a
   5.5 pF MIM on VTH brings the kick to 1.9 mV and the offset to 15.2 mV at
   ff_hot (comply_comp bench at ff_hot, no mismatch). Under 30 fixed-seed samples
   at ff_hot the bare latch, whose 1 um by 1 um inputs were kept small for
   kickback, read 10 to over 60 mV against the 30 mV row (sample 24 flipped
   outside the ramp). A PMOS preamplifier of 8/2 inputs on diode loads read 1 to
   31 mV, because its 2 uA pair sat in strong inversion with a gain of 3.4 (a DC
   sweep of the preamplifier at ff_hot). Inputs of 40/1 near weak inversion on
   1/8 diode loads give a gain of 9.5, and the 30 samples read 1.4 to 13.5 mV at
   ff_hot, with the kick on N at 1.9 mV (``signoff sim`` of the comply_comp
   bench at ff_hot with its 30 samples). The preamplifier also keeps the latch's
   kick off N and VTH.

Comparator late after a full-swing step
   After N steps from a rail to 60 mV past VTH, the first decision is one strobe
   late (decision_ns near 51 ns at every corner), because the starved side of the
   preamplifier must recover from its rail. Quarter-unit bleeds on both outputs
   did not remove it, so they were left out. In the driver N moves that far only at a phase's first
   edge, whose decision the controller ignores, and in steady chopping N ramps
   for 50 ns into each decision.

Phase generator and shifters
----------------------------

Device units
   The kit's model files set ``.option scale=1.0u``, so every w and l in the
   circuits is a plain number in microns. A size written with a ``u`` suffix
   shrinks the device a million times.

Watchdog not fired at power-up
   At ss_cold the watchdog's gate-oxide timing capacitor did not couple its node up
   with VDD, so the block came up in the inputs' state instead of discharge. A MIM
   capacitor from the timing node to VDD fixed it.

Non-overlap too long at ss_cold
   The interlock first gave 1.14 ns at ss_cold. Putting the late-arriving inputs at
   the top of the interlock gate's stack and widening it brought it to 0.97 ns,
   still over the 0.9 ns limit (phase_gen bench at ss_cold). The remaining skew is
   between Sk and Sk_B, which the interlock senses. It stays open.

Strobe timing
   The strobe was 6.4 ns wide at ss_cold and led the gates by only 0.47 ns at
   ff_hot. Shorter delay inverters and four-stage clock and mode chains give
   4.3 ns and 0.57 ns (phase_gen bench at ss_cold and ff_hot).

Top level
---------

Shifter outputs shorted to their inputs
   The first top level named the shifted control nets ``hs_stim`` and so on, the
   same words as its ports ``HS_STIM`` in another case. SPICE node names ignore
   case, so every control shifter drove its own input and the controls sat near
   0.63 V. No pulse was delivered (clock_loss bench at tt read a 0 V electrode gap
   before the loss). The shifted nets now end in ``_shifted``.

Load current slow at the first edge of a phase
   The first cut misses load_flatness by its first edge alone. At the start of a
   phase X, the pin, P1, P2 and N start at the electrode's idle voltage and must
   fall by about 1.05 V before the load carries its current. The capacitance
   that moves is about 6 pF against the 4 pF budget, and the gate feedthrough of
   the first chopping edge lifts X and N by about 0.2 V, which delays the start by
   about 2 ns. The load current is 18% low 10 ns after the first edge at tt. With
   the first 20 ns of each phase left out instead of 10 ns, the worst error is
   6.3% at tt, 7.1% at ss_cold and 6.1% at ff_hot, and with 50 ns left out it is
   3.7%, 3.3% and 4.8% (the pulse tables of ``make review-preset`` at tt and of
   the pulse bench at ss_cold and ff_hot, measured again with the longer start
   guard). The fix belongs to the next round of the design: less junction area
   on X and N, the p-well junctions counted, and a pre-set level closer to the
   operating point. The row stays pending.

Pulse bench run time
   The pulse bench first took about 18 minutes at tt against a 6 minute budget,
   and the first full sign-off run lost every pulse run to its 20 minute time-out
   while the other benches shared the cores. The circuit has about 4,100
   equations, an iteration costs about 1.9 ms, and the chopping needs about 280
   accepted steps a clock period (4.5 us slice of the clock_loss deck at tt,
   12,478 accepted and 3,827 rejected points). A relative tolerance of 3e-3 in
   the whole-driver rig cut a 2.5 us slice from 78 s to 59 s, and the timeline
   was shortened to 24.8 us. The bench now takes 644 s at tt in CI, still over
   the budget, and its time-out is 90 minutes.

STEER pulse before reset
   At power-up the retiming flops of phase_gen start in any state, and the first
   clock edge clears the watchdog before the first falling edge has clocked the
   controller's reset state in. STEER was high for 50 ns before reset in the pulse
   bench at tt. No code bit is selected then, so no current flows, but the pulse
   script counts such pulses (steer_glitches) and measures only windows of 1 us or
   more.
