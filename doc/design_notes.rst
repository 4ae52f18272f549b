Design notes
============

Each entry is a failure met while the driver was built, with its cause and the fix.
Where a figure is quoted, the run that gave it is named. Runs marked "while
designing" were ``signoff sim`` runs of one bench at one corner in a scratch
folder, which is not kept.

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

Steering took VCAS's charge (R30)
   With the extracted sink in the driver, each steering edge charged the cascode
   gates of one side from VCAS and gave none back: VCAS fell 45 to 65 mV and
   recovered with about 8 us, and the load current read 1.9% low early in a
   phase at ff_hot (sign-off of commit d147bcb with the sink's layout key added,
   design review R30). Each
   unit now has a cascode with its gate fixed on VCAS and a switch pair above
   it, driven rail to rail from VDD, which steers the cascode's drain to N or
   to the dump. Compliance at full scale is 0.55 V at tt, 0.51 V at ss_cold at
   3.0 V and at 2.7 V, and 0.61 V at ff_hot, and in the hold, with N at VDD,
   the dump switch keeps 1.30 to 1.36 V of gate drive (rows sink_compliance and
   sink_compliance_2v7, ``signoff run`` of the sink's configuration on the tree
   of commit 24876ca).

Operating point of the units that are off
   With the new cell the whole driver found no operating point at tt: a unit
   that is off has both switches open, so its tail and its cascode's drain have
   no DC path (pulse bench, first design run). The driver's rig gives every
   node 1 TOhm to ground (``rshunt``), 3.6 pA at 3.6 V.

The drawn sink coupled its steering into the bias
   With the fixed-gate cascodes the schematic sink moved VB by 0.4 mV and VCAS
   by 0.15 mV at each steering edge, but the extracted sink moved VB by 2.5 to
   3.2 mV and VCAS by 4.8 to 6.5 mV (a steering deck of the extracted sink and
   ref_mirror at tt, ss_cold and ff_hot with N stepped as in the pre-set, kept
   outside the project), and the load current read 0.74 to 0.86% below its
   phase mean 200 ns after the first edge (row steer_period_current missed at
   all three corners, pulse bench design runs), since VB recovers with a time
   constant of 0.6 to 0.9 us (same runs). Taking one group of coupling
   capacitors at a time out of the extracted netlist gave the sources: the select
   lines gave VB 1.2 mV, since SELD reaches VB by 21 fF and SELN by 10 fF, N
   gave 0.7 mV and the drain and tail lines 0.5 mV, and N gave VCAS 2.2 mV
   through 187 fF. Two gate capacitors on SN, in a logic row of their own, now
   give that charge back: SN rises as the sink steers into N, and their channels
   vanish. In the decode's row, SD's trunk beside VB's added 11 fF of its own,
   hence the separate row. On the same deck VB then moves -0.2 to +0.65 mV and
   VCAS 0.07 to 0.4 mV at each edge, and the pulse bench reads 0.07 to 0.25% and
   1.9 to 6.2 mV on the two rows (design runs at the three corners on the tree
   of commit 9d02507). They are sized at full scale, so at low codes they give
   back the select lines' and drain lines' share too: about 1.7 mV of VB at code
   1 by the deck's split, an estimate that no bench has read.

Enable kick at the test mode's short arm
   With the steering cancel in place the enable still moved VB by -3.4 (tt),
   -1.9 (ss_cold) and -5.7 mV (ff_hot) at 3.0 V, where the test mode arms for
   two cycles only (the same deck). The VB kick devices are now 15.6 um long
   instead of 16: -0.9, +0.5 and -2.9 mV at 3.0 V, +0.6 mV at tt and 3.6 V and
   +3.0 mV at ff_hot and 5.5 V, and the test rows read 0.03 to 0.13% and 1.3 to
   3.5 mV (test_nominal at 3.0 V, design runs at the three corners). Moving VB's
   trunk away from DEN in the bits' logic rows removed DEN's 79 fF, but then the
   kick devices took 12 to 19 mV too much at every corner (same deck), so that
   order was not kept.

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

S1 and S2 junctions forward-biased after each edge (R21)
   Just after each falling CLK edge S2 joins N to P2 while P1 still waits for S3,
   so N rose 0.34 to 0.47 V above P1, across S1's p-well and its PMOS source
   junction, which were tied to N and to P1. The NMOS of S1 and S2 now sit in the
   substrate and their PMOS n-wells are tied to X, so no junction joins N to P1 or
   P2. The largest forward bias of any capacitor-switch junction is now 56 mV at
   ff_hot on the first-edge design deck and under 0.1 mV at every corner in the
   pulse bench on the extracted bridge (junction_forward_v, while designing).

S1 too weak with its new well tie
   With its n-well on X the PMOS of S1 sees body effect, and r_s1 rose to 89.9
   Ohm at ss_cold (hfcs_bridge bench at ss_cold, while designing). S1_P and S2_P
   went from 20 to 36 fingers, which gives 53.0 Ohm.

Kit well diode at zero bias
   The kit's p-well to deep n-well diode, placed in the estimates from P1 to X,
   sits near zero bias and made the first edge depend on the integrator: +6.4% at
   10 ns with trapezoidal steps of 50 ps and +1.7% with gear at 10 ps, with
   wiggles of 4% (first-edge deck at tt, while designing). The estimate writes
   those junctions as capacitances to the fixed rail, and the integrators then
   agree within 0.02%.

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
   bench at ff_hot with its 30 samples, without the bleeds of the next entry). The preamplifier also keeps the latch's
   kick off N and VTH.

Comparator offset high at ss_cold without bleeds
   Without the quarter-unit bleeds on the preamplifier's outputs, ss_cold read
   17.3 mV without mismatch and up to 29.3 mV over 30 samples, because the cold
   diode loads let a starved output hang for several decisions of the ramp
   (``make mismatch``, first run). With the bleeds the 90 samples at tt, ss_cold
   and ff_hot read 0.86 to 13.0 mV, and the three corners without mismatch 0.88
   to 1.53 mV (``signoff sim`` of the comply_comp bench at the three corners with
   30 samples).

Comparator late after a full-swing step
   After N steps from a rail to 60 mV past VTH, the first decision is one strobe
   late (decision_ns near 51 ns at every corner), because the starved side of the
   preamplifier must recover from its rail. Quarter-unit bleeds on both outputs
   did not remove it. In the driver N moves that far only at a phase's first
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
   The first cut's interlock gave 0.97 ns at ss_cold against the 0.9 ns limit,
   from the skew between Sk and Sk_B. The hand-written phase_gen lets every switch
   get its closing request early from one fast clock edge and leaves the dead time
   to the interlocks alone. Its first sizing still gave 0.90 to 1.01 ns at
   ss_cold, and the interlocks and drivers were widened. When S1_P and S2_P grew to
   36 fingers the dead time rose from 0.70 to 0.77 ns, and the S1_B and S2_B
   drivers went from 12/24 to 18/36 and those of S3 and S4 from 8/16 to 10/20
   (phase_gen bench at ss_cold, while designing). The row is now met at every
   corner and under mismatch.

Forced discharge with the sink still on N
   The watchdog dropped STEER only 4 to 8 ns before it opened S2, and the sink
   current just before S2 opened was 11.6% (tt), 3.9% (ss_cold) and 16.9%
   (ff_hot) of full scale, against the 10% of R13 (phase_gen bench, while
   designing). A first reading at the moment of S2's gate crossing gave other
   values, because the gate's feedthrough reaches the meter during the edge, so
   the bench now reads the current 2 ns ahead of it. Two long-L inverters now
   hold the forced opening 18 to 31 ns behind STEER, which gives 0.04%, 0.02% and
   3.8% (phase_gen bench at tt, ss_cold and ff_hot, while designing), and the row
   forced_discharge_sink holds it.

Ports shorted to internal nets
   ngspice ignores case, so internal nets named ``preset`` and ``steer`` were the
   ports PRESET and STEER, and the mode flops fought the ports. The internal
   nets end in ``_mode``.

Watchdog reset and flop start-up
   An odd number of inverters on the watchdog's late signal inverted the reset,
   so the mode register never cleared. The reset also cleared only the slave
   latch, so a flop released while its clock was high came out as 1 and the bridge
   started chopping when VDDL came up. The master now resets through a NAND, and
   the release waits for two clock edges, because VDDL rising with CLK absent gives
   a single strobe edge (phase_gen bench at tt, while designing).

Strobe timing
   The strobe was 6.4 ns wide at ss_cold and led the gates by only 0.47 ns at
   ff_hot. Shorter delay inverters and four-stage clock and mode chains give
   4.3 ns and 0.57 ns (phase_gen bench at ss_cold and ff_hot).

Forced discharge closed S4 before LS_RET had opened
   With the extracted sink the phase_gen bench read forced_discharge_order at
   -13.5 ns at ff_hot in a sign-off run of the tree of commit 9d02507, and +7.4
   ns when the same deck ran again on its own: a race. The watchdog clears the
   mode register while the frozen clock has S2 open, so S2 and S4 are asked for
   at once, and each interlock saw the other still open, so S4 could close at
   once beside the closing S2 with LS_RET still on. Outside chopping, S3 and S4
   are now asked for only while both low sides are open, the same condition
   that lets S4 close beside S2. The row then read 6.4, 5.0 and 7.8 ns, and the
   other phase_gen rows held (phase_gen bench at tt, ss_cold and ff_hot, design
   runs). Drawn later as one NOR and an inverter instead of three gates, the
   same condition read 6.5, 5.0 and 7.8 ns with every phase_gen row met, but
   it moved the first edge, and load_flatness at ss_cold read 8.38% against
   6.82% (CI runs of 0aab3bb and d441c02), so the three gates stay.

Top level
---------

IREF driven past the supply at power-up
   The benches fed IREF from an ideal 7.843 uA source. Just after a VDD ramp
   VCAS is still low, so the reference diode's cascode is off, and nothing
   stopped the source: IREF and VB rose to about 500 V in the powerup_pulse
   bench at tt and ss_cold, and at ss_cold were still at 257 V 31 us after the
   ramp (while designing). The source in the rig and in the powerup bench now needs
   0.2 V under VDD, as a mirror on VDD would, and VB then settles within 5 mV
   14 to 21 us after the ramp (same bench, while designing).

Shifter outputs shorted to their inputs
   The first top level named the shifted control nets ``hs_stim`` and so on, the
   same words as its ports ``HS_STIM`` in another case. SPICE node names ignore
   case, so every control shifter drove its own input and the controls sat near
   0.63 V. No pulse was delivered (clock_loss bench at tt read a 0 V electrode gap
   before the loss). The shifted nets now end in ``_shifted``.

Load current slow at the first edge of a phase
   The first cut missed load_flatness by its first edge alone: X, the pin, P1, P2
   and N had to fall about 1.05 V before the load carried its current, and the
   load current was 18% low 10 ns after the first edge at tt. A pre-set cycle now
   steers the DAC into N through S1 and S3 while the low side is open and the
   replica RREP holds X at the level the load will hold. A placeholder replica
   (res_high_po 2 by 7, RP of 2 fingers) set X 0.26 V low and read +5.2% at 10 ns
   (first-edge deck at tt, while designing). RREP of 2.85 by 9.5 (1.23 kOhm at tt)
   and RP of 8 fingers read -0.79% (tt), +1.45% (ss_cold) and -0.54% (ff_hot) on
   the first-edge deck, and the pulse bench on the extracted bridge reads 3.1%,
   7.2% and 3.1% after the first edge (flatness_first_pct, while designing). RP
   opening late against the low side costs about 3.3 points a nanosecond.

Forced-start fixture broke the solver
   With KLU and 4 ns steps the pulse bench stopped at 140 ns with "timestep too
   small" on the low-side gate (pulse bench at tt, twice). Without KLU, without the
   4 ns step or without the review fixture's ideal switches (off at 1 TOhm) it ran.
   The fixture now lives in its own review deck, pulse_forced, outside the
   sign-off.

Pulse bench run time
   The pulse bench first took about 18 minutes at tt against a 6 minute budget.
   The circuit has about 4,100 equations, and the chopping needs about 200
   accepted steps a clock period. These attempts were recorded:

   1. A relative tolerance of 3e-3 cut a 2.5 us slice of the first cut from 78 s
      to 59 s, and the bench took 644 s at tt in CI.
   2. KLU cut a 3.1 us slice of the overhead deck from 79 s to 62 s, and steps of
      up to 4 ns between edges took a pulse from 9.8 to 8.6 minutes, both on the
      first-cut circuit. A 10 ns limit was slower.
   3. Magic writes each finger and MIM unit of the bridge as its own instance, 456
      in all, and the pulse on that netlist took 15.3 minutes. The driver benches
      now simulate the same extraction with parallel fingers merged into 20
      instances (``layout/merge_fingers.py``), which took 11.2 to 11.7 minutes a
      pulse, with flatness within 0.31 points and currents within 0.1%.
   4. A relative tolerance of 6e-3 saved no time on the overhead deck, and 1e-2
      saved 42% but moved the overhead by 2.5 uA, so 3e-3 stays.

   One pulse run stays over the 6 minutes of the plan (468 to 499 s in the CI
   run of bdb008d, 504 to 595 s in that of 0914396 and 622 to 667 s in that
   of 126bfb3), and it
   is listed as open.

   On the machine of the CI run of 9f3fe8a a pulse run took 1503 to 1651 s and
   the whole CI 273.6 CPU-minutes (README). These solver settings were tried on
   the short_pulse bench at tt with the extracted bridge and sink, four or five
   runs at once, against 418 to 428 s with the rig's own settings (while
   designing):

   - trtol 14, itl4 25, or abstol 1e-10: the same time points and figures, 399
     to 412 s.
   - vntol 1e-5 with abstol 1e-10: 398 s, the figures within 0.03 points.
   - method gear: 18076 time points against 12792, 505 s.
   - bypass on: 231 s, but the mean current moved by 0.3%, the VCAS shift
     from 1.6 to 4.5 mV and the per-period current from 0.04 to 0.24%.
   - reltol 5e-3: 295 s, with flatness after the chopping edges 0.37 points
     higher.
   - chgtol 1e-13: 212 s with the figures within 0.15 points and the overhead
     at code 1 1.5 uA higher, but at 3e-13 the same bench read 79% of
     flatness and a 0.75 V capacitor swing, and at 1e-12 two STEER glitches.
     A setting that near to failing is not taken.

   None is taken, and the CI's CPU time is listed as open.

Flatness windows of the pulse script
   With steps of up to 4 ns the 30 ns between a phase's first two edges holds
   only about 7 points, and the script asked for 10, so it failed on the pulse at
   tt. It now asks for 5.

First edge read late
   The first-edge figure took the largest sample more than 10 ns after the low
   side closed, and with steps of up to 4 ns that sample came up to 4 ns late on
   a decay of about 8 ns: 10.7% against 12.2% read at 10 ns with slow devices at
   85 C and 3.0 V, resistors and capacitors high (short_pulse bench on commit
   96e51f7, while designing). The script now also counts the current
   interpolated exactly 10 ns after the first edge.

First edge high with resistors high and hot
   With RREP of 2.85 by 9.5 the pre-set held X 0.24 V (tt) to 0.46 V under the
   level that the load holds while chopping, and the load carried the
   difference as excess current that decays with about 8 ns through the
   capacitance at X, P1, P2, N and the pins. 10 ns after the first edge it read
   12.2% over the setting with slow devices at 85 C and 3.0 V and 11.2% with
   fast devices at 85 C and 5.5 V, both with resistors and capacitors high,
   against 4.1% at tt (short_pulse bench on commit 96e51f7, while designing).
   RREP moves about 15% with the resistor corner and 0.05% a degree, while the
   electrode is fixed, so the offset that stood for the pins' charge at tt grew
   with it. Neither corner of the sign-off nor the crossing runs of each block's
   bench had met that pairing. RREP is now 2.85 by 7.9 (1.04 kOhm at tt) and
   puts X within 0.25 V of the load's level everywhere run, with errors 10 ns
   after the first edge of -0.6% (tt), +3.1% (ss_cold), -3.3% (ff_hot), +6.1%
   and +5.1% at the two crossings above, and -5.1% with slow devices at -20 C
   and 3.0 V with resistors and capacitors low (same bench, while designing).
   No poly, diffusion or metal resistor of the kit spreads less, so the
   replica's level is centred between its corners.

STEER pulse before reset
   At power-up the first cut's retiming flops started in any state, and STEER was
   high for 50 ns before reset in the pulse bench at tt. The hand-written
   phase_gen resets its mode register from the watchdog and derives DEN from SL,
   and the pulse bench counts no such pulse (steer_glitches 0 at every corner,
   while designing).

Between phases
--------------

N and X left alone after a phase
   Once a phase's tail had opened S1 and S2 and the low side, nothing held X
   or N. In the pulse bench at tt N sat 0.31 V above X through the interphase
   (peak 0.45 V) across the p+ of S1_P and S2_P in their n-wells on X, and at
   ff_hot N reached 6.10 V with X 0.5 V over VDD (pulse bench of commit
   d37195e, while designing). Between phases the bridge is now held: RP, S2,
   S3 and S4 closed with the sink in its dump, so X, P1, P2 and N sit at VDD
   through RREP. The mode register decodes the hold from the controller's rest,
   interphase and discharge states, and the cleared register means the hold,
   so the watchdog and power-up reach it too.

S1 opened with N near VDD
   The first hold closed RP, S1, S3 and S4, so S1 opened at the tail's end and
   closed again once S3 and S4 were in. When S1 opened with N at VDD, S1_P's
   channel charge had nowhere to go but N, which jumped from 3.58 to 3.90 V,
   0.32 V over X, and stayed there for the two cycles until the hold (pulse
   bench at tt, while designing). Reading the interlocks also showed that a
   forced discharge in phase 1 would have kept S1 closed and S3 out for good.
   The hold now uses S2, which closes at a phase's last edge as in chopping
   and stays closed, so N is never left alone. The pre-set uses the same S2
   and S4 with the sink on N, and at a phase's first edge S4 opens while S2
   stays closed, so N keeps its path there too. S2 and S3 got a bypass and S4
   an override that let them close beside each other only while both low
   sides are open.

Tail chopping with X at VDD
   The tail chopped for one more cycle with the sink in its dump, so X sat at
   VDD at its edges, and each edge kicked X, P1 and P2 over VDD: 0.28 V at tt
   and 0.50 V at ff_hot, against the 0.3 V that chopping may take (pulse bench
   with the S2 hold, while designing). The tail no longer chops. At a phase's
   last chopping edge the sink leaves N, S1 opens and S2 closes for good, and
   the sink's falling current still finds N joined to C2.

Pins kicked over VDD as a phase ends
   With the tail quiet, the step that opens the low side was left. At the
   anodic end it opens HS_STIM and LS_RET together, the pins float, and their
   channel charge took E_RET 0.185 V (tt) and 0.259 V (ff_hot) over VDD,
   against 0.2 V outside chopping. These attempts were recorded (pulse bench at
   tt and ff_hot, while designing):

   1. Gate drivers whose PMOS pull-up is 1 by 2 um, so the high sides and the
      low sides' PMOS open over 10 to 40 ns: 0.125 and 0.223 V. The pins were
      now clean, but X floated up with them while the low side opened and
      stayed 0.15 V over VDD until the hold.
   2. RP closing as the low side opens, a cycle before S3 and S4, so X is tied
      to VDD through RREP while the low side's charge leaves: 0.082 V (tt) and
      0.094 V (ff_hot).

Slow low-side gates against the watchdog's order
   The slow rise of LSR_B let the guard NAND trip at mid-rail while LS_RET's
   PMOS still conducted, and S4 closed 1.7 to 2.6 ns before LSR_B reached half
   (row forced_discharge_order, phase_gen bench at tt, ss_cold and ff_hot, while
   designing). The guard NAND now has 0.42 um NMOS and 4 um PMOS, so it trips
   near VDD, and S4 closes 4.4 to 7.6 ns after LS_RET is off (same runs).

Layout
------

Bridge wells changed under the layout
   LVS failed on the bodies of S1 and S2 when their well ties moved. The layout
   script now draws every well and tap from the body column of its device table,
   so a change of tie is one edit.

Via cuts off size
   KLayout reported via2 and via4 cuts of 0.195 and 0.805 um, because each corner
   was snapped to the grid from an off-grid centre. The script snaps a cut's origin
   and adds its exact size.

Metal stubs too close on narrow devices
   On SL and RP the two met3 stubs at the quarters of the device came 0.15 um
   apart. Devices narrower than four stub widths put their stubs at the ends.

Switch currents nameless on the extracted bridge
   Magic names its instances by number, so the conduction gap, which is read
   from the channel currents of S1 and S2, could only be taken on the schematic
   bridge. The finger merge now gives each merged instance the name and the
   drain side of the schematic device that it stands for, and fails if no
   device or two devices match, so the phase_gen bench reads the gap on the
   extracted bridge with the schematic's probes.

Coupling of the top-plate straps
   With 22 um met4 straps over the MIM top plates, Magic reported 3.43 pF from P1
   and P2 to X beside the MIMs themselves, since it counts met4 over capm as
   coupling to the plate below. Straps of 4 um bring it to 0.91 pF.

Dump strap under the MIM plates
   The sink's dump strap on met3 first ran under the lanes' MIM units and failed
   capm.11 and capm.2b_a (sink DRC). It now runs 1.35 um below them, since the
   kit's least spacing from capm to other met3 is 1.34 um, and the lanes' units
   shrank from 6.9 to 4.9 um, which the schematic's XCAPVCAS2 follows; the
   script stops if the two differ.

Planted fault no longer applied
   msb_short_unit patched the old dac_sink.spice and layout script, and no
   longer applied once the cell changed. It was written again for the new
   files with its deliberate-bug header; with it the sink's LVS still passes and
   the carry DNL reads -1.31 LSB at tt (sink configuration on a patched copy,
   design run), and the driver's sign-off catches it.

Finger merge on parameter expressions
   The new cell gives its cascodes m={2*units}, which the finger merge could
   not read, since it took only a bare parameter name. It now evaluates the
   arithmetic of numbers and the instance's parameters, and fails on anything
   else.

Sink layout not rebuilt
   The sink's script reads the bits' sizes from the schematic and draws with
   layout/drawing.py, but make rebuilt its GDS only when the script changed. The
   GDS now depends on all three.

Model, controller and flow
--------------------------

Model parameters read as nothing
   The first model bench read its parameter file with a ``case`` on the name
   string. Icarus compiled it, but vvp printed an operand width error for every
   line and still ended with status 0, so the model ran on the wrong values and
   gave 0.584 mA against 1.0045 mA from the transistors (model bench at tt, while
   designing). The model now matches names with ``if`` and prints how many it
   read, and the bench script fails on any simulator error text or on a count
   other than the number of parameters written.

Capacitor ramp at half its slope
   The model first took the blocking capacitor's voltage in the middle of a
   half-period as a quarter of its end value instead of a half, which set the
   sink's headroom 0.12 V too high. This was found by reading the model, and
   the window current at tt moved from 1.0118 to 1.0106 mA with the model's
   typical values when it was mended.

Comparator trip in the block deck
   With the comparator's 2.1 us transient in the same deck as the seven bridge
   fixtures, the block deck took 46 s at tt, 43 s of it in that transient. The
   trip is now read from its own deck in 4 s.

Controller power over its budget
   The first flow run gave 90.4 uW (50.2 uA) at tt with OpenSTA's default input
   activity of 0.1 a cycle. The overhead is taken in steady chopping, where
   PHASE, CODE and TEST are held and COMP_LOW stays low, and with the inputs held
   the same layout drew 37.2 uW (20.7 uA) against the 20 uA budget, 16.1 uW of
   it in the clock tree. The code output register now is the code latch itself,
   cleared in discharge, and the test burst counter runs only in a test, which
   removed 8 flip-flops and the counter's toggling: 32.6 uW (18.1 uA) in the
   flow run that followed (while designing).

Bridge swing bench slow on the drawn bridge
   The bridge's own sign-off took 217 to 314 s a run, because the capacitor swing
   transient carried all seven fixtures of the switch measurements, each with
   Magic's 456 instances (CI run of 126bfb3). The switch resistances now have
   their own bench in the driver's configuration, and the swing deck holds one
   bridge: 10 s at tt (``signoff sim`` of the bridge configuration, while
   designing).

One capacitor's low headroom never flagged
   The controller set COMPLY_ERR on two low decisions in a row. With one
   blocking capacitor alone too small (5 pF against 100 pF in the model), its
   ramps read low and the other's did not, so the decisions alternated and
   nothing was flagged in 20 cycles of either phase (controller bench, while
   designing). The controller now also counts two low decisions of the same
   capacitor's ramps in a row.

Electrode test bursts one cycle long
   A test burst ran nine chopping cycles, not eight, because the burst counter
   moved the test sequence on and the request followed one edge later
   (controller bench). The request now changes at the cycle that ends the
   burst.

Request withdrawn in the pre-set
   When the host withdrew a request during its pre-set, the controller went
   straight to the open state, so S1 and S3 opened at the edge where the sink
   left N. N fell to 0.10 V at ss_cold (preset_abort deck on the previous
   controller, while designing). The controller now leaves a withdrawn pre-set
   through the tail, which steers the sink into its dump while chopping goes on
   for one cycle, and N stays at 1.07 V or more at every corner in the same
   runs. The low side then closes for two cycles with no sink current, which
   moves 4.5 to 10 pC through the electrodes against 0.1 to 0.6 pC before.

Model N with the extracted sink
   With the extracted sink model_n_agreement read 55.1 mV at ss_cold (model
   bench design run): N at the half-period ends was 1.410 V in the model and
   1.465 V on transistors, with the swing within 0.13%. N holds 3.5 to 3.7 pF to
   ground with the sink and the bridge extracted, and it follows the ramp, so it
   gives part of the sink current and the load carries I / (1 + C_N (1/C +
   1/C_load)) as a half-period ends: about 35 mV less drop across the load and
   the switches than the model took. The blocks bench now measures C_N, the sink's
   at full scale with the bridge's share, and the model uses it. The row then
   read 9.8, 18.7 and 1.1 mV (model bench design runs at tt, ss_cold and ff_hot).

Planted fault's model run that crawled (R31)
   In the CI run with the extracted sink, the model bench under
   short_switch_swapped reached its 20-minute limit at ss_cold. Here the same
   window, on commit d147bcb with the fault and the sink's layout key, took 88 s
   of wall time (66 s of transient, 7105 time points, 28844 iterations), and on
   the new sink 67 s (60 s, 7000 time points, 28369 iterations), each run alone
   with ``rusage`` added to a copy of its deck. The crawl did not come back, so
   its cause is not known. The model's window now writes the simulator's step
   statistics into its log, so that a slow run shows where its time went, and
   the CPU table of the README gives each fault run's time.

Single faults
-------------

Discharge read before it had settled
   The first single-fault run (HS_STIM stuck open at tt) read 10.3 nA of DC in
   discharge, over the 10 nA criterion: its window began 0.05 us after the
   bridge's last step into discharge, where the pins were still coming up to
   VDD, and the current was 0.04 nA from 0.15 us later on. The discharge window
   now begins 0.3 us after that step and the run is 0.2 us longer.

Clock stop refused
   ``signoff sim`` would not set clock_stop on the single-fault bench, because
   the rig used it without braces and no deck named {clock_stop}; the two
   clock-stop cases failed to run. The rig now braces it, with the same
   behaviour.

Leakage through a stuck low side (listed)
   With LS_STIM stuck closed, 22.2 nA passes through the load in discharge at
   ff_hot, against 0.5 nA at tt (make single-faults, run in the review runs): X leaks about 0.1 uA at 85 C and reaches VDD
   only through RREP, so the pins, the load and the electrode short carry most
   of it. Holding X at VDD through a switch of its own in discharge, or leaving
   the pins without HS_RET there, would take it off the load, but either
   changes the drawn bridge or the reason HS_RET holds the pins; neither was
   tried, and the case stays in signoff/pending.

Open electrode's recharge (listed)
   On a 100 kOhm electrode E_STIM follows X down in the cathodic phase and
   recharges through the electrode in the interphase, 412 to 953 nA over its
   first microsecond and about 1 pC in all (the same run). It is no steady path, but it misses
   the criterion as measured and stays in signoff/pending.

Current paths in the bridge
---------------------------

Every drop and bus of the capacitor, switch and electrode paths is drawn for its
peak and RMS current at ff_hot. The currents below are the channel currents of
the extracted bridge's devices in the pulse bench at ff_hot and 5.5 V on the
layout as drawn here, read from a copy of the deck that saves them (while
designing). A top plate carries the sum of its two switches, and the X plate is
given the sum of every device on X, which bounds it. The RMS is taken over a
10 us phase, and for the replica over its 100 ns pre-set. The hold between
phases will close RP with S1, S3 and S4 and charge X, P1, P2 and N to VDD through
RREP, which draws at most VDD / RREP as it starts. With the 0.92 kOhm that the
kit's model gives RREP at ff_hot since it was shortened to 7.9 um this is 6.0
mA, which sets the replica path. VDD is drawn for it and the high side's peak
together.

The kit's technology LEF (sky130_fd_sc_hd__nom.tlef) gives an average limit at
90 C for each cut in mA a cut and for each metal in mA per um of width, and an
RMS limit for each metal. It gives no peak limit and no figure for licon or li1.
The current reverses between a capacitor's charge and its short, so its average
over a cycle is close to nil, and the RMS is held to the average limit instead.
Every path keeps its RMS at least 8 times below it. The peaks last a few
nanoseconds in each 50 ns half-period, and they are held to the average limit as
well, as if they flowed all the time, with one cut of each array missing. N has
the least margin on its peak (1.37), then the top-plate drops (1.47).

.. list-table::
   :header-rows: 1
   :widths: 22 9 9 24 36

   * - Path
     - Peak (mA)
     - RMS (mA)
     - Limit at 90 C
     - Drawn
   * - C1 or C2 top plate, at its trunk
     - 18.6
     - 2.36
     - via4 2.49 mA a cut, met5 10.17 mA/um
     - met5 bus 6.4 um wide, 12 via4 onto the met4 trunk
   * - C1 or C2 top plate, at each of its five met4 strips
     - 3.7
     - 0.47
     - via4 2.49 mA a cut, met4 6.8 mA/um
     - 8 via4, strip 4 um wide, 12 to 26 via3 into each unit
   * - P1 or P2 trunk
     - 18.6
     - 2.36
     - met4 6.8 mA/um, via3 0.48 mA a cut
     - met4 5 um wide, 84 via3 from each stub
   * - S3 or S4 (S3_P alone)
     - 18.6 (12.1)
     - 2.23 (1.49)
     - met3 6.8 and met2 2.8 mA/um, via2 0.48 mA a cut
     - a 3 um met3 stub from each side of each device, 77 via2 onto its 4.6 um met2 strap
   * - S3, S4 and RP sources and drains
     - 1.5 a strip
     - 0.19 a strip
     - met1 2.8 mA/um, via1 0.29 and mcon 0.36 mA a cut
     - 0.6 um met1, 14 via1 and 27 mcon on each
   * - S1 or S2
     - 10.2
     - 0.77
     - as for S3
     - as for S3, with 0.29 um met1 on each source and drain, 84 via2 onto N
   * - N trunk
     - 10.2
     - 1.09
     - met2 2.8 mA/um
     - met2 5 um wide
   * - X plate connections
     - 20.9
     - 3.68
     - met3 6.8 mA/um, via2 0.48 mA a cut
     - the 3 um stubs of S3, S4 and the low sides with 77 via2 each, and RREP's 2 um stub with 35 via2, all ending in the met3 plate
   * - Low sides LS_STIM and LS_RET
     - 8.6
     - 1.03
     - as for S3
     - as for S1, with 84 via2 onto the pin trunk
   * - High sides HS_STIM and HS_RET
     - 1.4
     - 1.01
     - as for S3
     - as for S1, with 70 via2 onto VDD and 84 onto the pin trunk
   * - SL
     - 0.10
     - below 0.01
     - met3 6.8 mA/um, via2 0.48 mA a cut
     - stubs of 0.44 um (SL_N) and 0.89 um (SL_P), with 5 and 22 via2 at the straps and 12 and 24 onto the pin trunks
   * - E_STIM and E_RET pins
     - 8.6
     - 1.03
     - met2 2.8 mA/um
     - met2 trunks 5 um wide
   * - VDD
     - 7.4 (4.6 in the run, with RREP 9.5 um long)
     - 1.01
     - met2 2.8 mA/um
     - met2 trunk 4 um wide
   * - RP and RREP_TOP
     - 6.0 (4.4 in the run, with RREP 9.5 um long)
     - 1.38
     - met2 2.8 mA/um, via2 0.48 mA a cut
     - RP's 3 um stubs with 70 via2 onto VDD and onto RREP_TOP, met2 trunk 4 um wide
   * - RREP contacts
     - 6.0
     - 1.38
     - mcon 0.36, via1 0.29 and via2 0.48 mA a cut, met3 6.8 mA/um
     - at each end 48 mcon, 48 via1, 35 via2 and a 2 um met3 stub, with li1 over the whole head
