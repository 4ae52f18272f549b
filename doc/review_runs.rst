Review runs
===========

These runs cover the findings of the design reviews and the crossings of the
specification's ranges. Each was run with the make target named in its heading,
with the bridge drawn and its extraction simulated unless the heading says
schematic, every other analog block as transistors and the controller RTL in
Icarus. Misses are kept as they came out. Runs that belong to the sign-off
(``make review-phase`` and ``make review-loss``) give the same figures as the CI
run that the README names, and their tables quote that run.

The other runs were made while the second round was closed, so each names the
circuits it ran on. ``make review-loads``, ``make review-preset``,
``make review-duty`` and ``make review-gap`` ran on the circuits of commit
55e5765, before the comparator's preamplifier got back its bleeds and the
watchdog its longer delay (design notes). The bleeds sit behind the
comparator's input pair and the delay acts only after a clock loss. The pulse
bench at tt read 3.15% of flatness on those circuits (a ``signoff sim`` run)
against 3.36% in the CI run, with the currents within 0.01% and the swing within
0.2 mV. ``make review-first-edge`` ran on commit a97d382, and
``make crossings`` on the phase_gen and bridge of commit 55e5765 and on the
comparator, reference, sink and shifters as they stand from commit eed9b72 on.

First edge of a phase (R12)
---------------------------

``make review-first-edge``, the first-edge deck on the schematic bridge with the
estimated junctions and plates. It drives the bridge, the sink and the reference
from sources with 0.4 ns edges in phase_gen's order and prints the load-current
error after the first edge of a cathodic phase and after later chopping edges,
and the capacitances from an AC check in the pre-set state. N, P1 and P2 stay
under the 2 pF of the plan.

===============================  ======  =======  ======
Figure                           tt      ss_cold  ff_hot
===============================  ======  =======  ======
error 10 ns after first edge     -0.79%  +1.45%   -0.54%
error 20 ns after first edge     -2.00%  -1.28%   -1.41%
error 10 ns after a later edge   2.16%   1.78%    3.54%
X at the pre-set (V)             2.305   1.564    4.347
X while chopping (V)             2.536   1.919    4.444
moving at the first edge (pF)    4.96    5.02     4.88
pin side of it (pF)              1.48    1.51     1.45
N, P1, P2 to the rails (pF)      0.67,   0.71,    0.64,
                                 0.68,   0.65,    0.69,
                                 0.45    0.44     0.45
===============================  ======  =======  ======

These figures are from RREP of 9.5 um, before it was shortened to 7.9 um
(design notes). The short pulse's first edges below are on the shorter RREP.

The same deck at tt with other loads shows how far the replica stands for the
electrode. The specification's row is taken at the 1 kOhm bench load.

===============================  =======  ========  =======
Figure                           500 Ohm  1.5 kOhm  2 kOhm
===============================  =======  ========  =======
error 10 ns after first edge     +6.18%   -13.99%   -25.56%
error 20 ns after first edge     -1.64%   -6.89%    -13.85%
===============================  =======  ========  =======

Whole pulse on other loads (R12)
--------------------------------

``make review-loads``, the pulse bench at tt with 500 Ohm and 2 kOhm in series
with the 1 uF.

==================  =======  =======  ============
Figure              500 Ohm  2 kOhm   Limit
==================  =======  =======  ============
cathodic_ma         1.0052   1.0028   0.95 to 1.05
flatness_first_pct  7.13     23.29
flatness_chop_pct   2.83     3.11
flatness_pct        7.13     23.29    at most 10
cap_swing_v         0.501    0.499    at most 0.6
==================  =======  =======  ============

With 2 kOhm the load current is 23% low 10 ns after each phase's first edge,
because the pin side then settles with twice the resistance and the replica
stands for 1 kOhm. The load is outside the specification's bench load, and the
datasheet must state it.

First edges of the short pulse (R37, R38)
-----------------------------------------

``make review-edges`` on commit 5887af6, the short_pulse bench (2 us phases,
bridge and sink extracted) at tt on other loads, and with no capacitance at the
electrode pins at the sign-off corners and at the two crossings of the
crossings configuration: slow_hot (ss, 85 C, 3.0 V) and fast_passives_high
(ff, 85 C, 5.5 V), both with resistors and capacitors high. The bench's own
pins carry 1 pF each.

==================  =======  ========  =======
Figure, tt          500 Ohm  1.5 kOhm  2 kOhm
==================  =======  ========  =======
cathodic_ma         1.0067   0.9977    0.9915
flatness_first_pct  10.50    16.89     29.71
flatness_chop_pct   2.72     3.82      3.66
==================  =======  ========  =======

The first edge is high on 500 Ohm and low on the larger loads, since the replica
stands for 1 kOhm, and the datasheet states it.

==================  ======  =======  ======  ========  ==================  ==========
Figure, no pins     tt      ss_cold  ff_hot  slow_hot  fast_passives_high  Limit
==================  ======  =======  ======  ========  ==================  ==========
flatness_first_pct  2.72    6.35     2.33    9.11      8.36
flatness_pct        4.05    6.35     5.57    9.11      8.36                at most 10
==================  ======  =======  ======  ========  ==================  ==========

Without the pins' charge X rises more slowly after the first edge, so the
current's excess grows by about 3 points at the crossings. Load flatness still
holds everywhere, by 0.9 points at slow_hot.

First pulse after power-up (R38)
--------------------------------

``make review-powerup`` on commit 5887af6, the powerup_pulse bench with the
first pulse asked for 5, 10 and 20 us after a 1 us ramp of VDD and IREF,
instead of the 25 us of its row. Each figure is the mean current of the first
full-scale cathodic phase in mA, against 0.95 to 1.05.

=======  ======  =======  ======
Wait     tt      ss_cold  ff_hot
=======  ======  =======  ======
5 us     0.480   0.002    2.026
10 us    1.451   1.797    1.032
20 us    1.004   1.001    1.011
=======  ======  =======  ======

VCAS rises only as its unit branch charges its decoupling, so early pulses find
the cascodes off or VB still high from IREF. From 20 us on every corner reads
within 0.1% of its settled figure, and the datasheet asks for 25 us.

Phase start from a forced level (R2)
------------------------------------

``make review-preset``, the review deck pulse_forced at tt with X and N pulled
through 100 Ohm to ground, then to VDD, in the 450 ns before each pre-set.

==================  ======  ======  ============
Figure              ground  VDD     Limit
==================  ======  ======  ============
cathodic_ma         1.0045  1.0045  0.95 to 1.05
anodic_ma           1.0047  1.0047  0.95 to 1.05
cap_swing_v         0.500   0.500   at most 0.6
flatness_first_pct  3.31    3.00
flatness_pct        3.31    3.19    at most 10
==================  ======  ======  ============

The pre-set removes the starting level. Unforced, the sign-off pulse reads a
flatness of 3.36% at tt.

Bench clock at 49% and 51% duty (R4)
------------------------------------

``make review-duty``, the pulse bench at ff_hot, where the blocking capacitors
are smallest (88.4 pF).

==============  =====  =====  =====  ============
Figure          50%    49%    51%    Limit
==============  =====  =====  =====  ============
cap_swing_v     0.577  0.588  0.588  at most 0.6
cathodic_ma     1.012  1.012  1.012  0.95 to 1.05
flatness_pct    4.66   4.50   4.73   at most 10
==============  =====  =====  =====  ============

The 50% column is the sign-off pulse at ff_hot. A 1% duty error moves the swing
by 11 mV, which leaves 12 mV of margin.

Conduction gap (R19, schematic)
-------------------------------

``make review-gap``, the phase_gen bench's circuit on the schematic bridge,
reading the channel currents of S1 and S2. The gap runs from one switch's
current falling under 10% of full scale to the other's rising above it. The
phase_gen bench of the sign-off now reads the same gap on the extracted bridge
(row conduction_gap), since the merged extraction names its devices after the
schematic, and the extracted bridge's gap is longer by up to 0.12 ns.

==================  =====  =======  ======
Figure              tt     ss_cold  ff_hot
==================  =====  =======  ======
conduction_gap_ns   0.526  0.699    0.439
gap_n_min_v         1.70   0.896    3.81
==================  =====  =======  ======

The first cut's gap at ss_cold was 1.2 to 1.4 ns, with N falling to 0.50 V.

Phase generator at every corner (R4, R5, R8, R12, R13, R14, R19)
-----------------------------------------------------------------

``make review-phase``, the phase_gen bench at tt, ss_cold and ff_hot, loaded by
the extracted bridge, a full-scale sink, the reference and the comparator, fed
through the level shifters.

=======================  =====  =======  ======  ==============
Figure                   tt     ss_cold  ff_hot  Limit
=======================  =====  =======  ======  ==============
nonoverlap_min_ns        0.602  0.683    0.491   at least 0.3
nonoverlap_max_ns        0.656  0.751    0.531   at most 0.9
phase_mismatch_ns        0.047  0.065    0.014   at most 0.5
steer_lead_ns            99.8   99.7     99.9    above 0
sink_clear_ns            96.6   95.2     98.8    above 0
ls_after_s1_ns           1.12   1.32     0.89    above 0
gap_n_min_v              1.76   0.99     3.85    at least 0.75
strobe_lead_ns           1.04   1.32     0.72    at least 0.5
watchdog_ns              692    1070     368     300 to 1500
dog_order_ns             1.36   1.66     0.75    above 0
dog_steer_lead_ns        25.7   31.4     18.0
dog_sink_pct             0.04   0.02     3.79    at most 10
watchdog_false           0      0        0       0
powerup_discharge        1      1        1       1
=======================  =====  =======  ======  ==============

The sink current is under 10% of full scale about 95 ns before S1 or S2 opens at
a phase end, since the extra steering cycle comes between. RP opens 1.0 to 1.5 ns
before the low side closes at the first edge (rp_lead_ns). On the first-edge deck
opening RP 0.6 ns early cost 1.1 points, and the whole pulse reads 3.1 to 6.5%
after the first edge with this lead.

Clock or logic supply lost in a cathodic phase (R3, R14)
--------------------------------------------------------

``make review-loss``, clock_loss and vddl_loss at tt, ss_cold and ff_hot. The
loss comes 1 us into a full-scale cathodic phase, and the figure is the time from
the loss until the electrode gap stays under 20 mV.

=================  ======  =======  ======  =============
Bench              tt      ss_cold  ff_hot  Limit
=================  ======  =======  ======  =============
clock_loss (ns)    699.3   1080.4   365.8   at most 2000
vddl_loss (ns)     699.3   1079.8   366.4   at most 2000
=================  ======  =======  ======  =============

The two cases give the same times because without VDDL the clock input buffer of
phase_gen passes no edge, so both start the watchdog at the same last edge. The
forced discharge goes through the interlocks (row forced_discharge_order above).

Mismatch (R7, R15, R5)
----------------------

``make mismatch`` runs the dnl and comply_comp benches with 30 fixed-seed samples
at tt, ss_cold and ff_hot. Its dnl part read -0.273 to +0.223 LSB of carry DNL
over the 90 samples. Its comply_comp part first read up to 29.3 mV at ss_cold
without the preamplifier's bleeds (design notes). With the bleeds the same
comply_comp runs read 0.86 to 13.0 mV of offset over the 90 samples, against
30 mV. The sign-off holds the non-overlap under mismatch at its two tightest
corners (rows nonoverlap_max_mismatch and nonoverlap_min_mismatch).

C1 against C2 needs no run. The kit draws a MIM's mismatch as 0.47% over the
square root of its area in square microns, so each 49,500 um2 capacitor has a
spread of 0.002%, and a swing that differs between the two halves by that much is
far inside the margin of cap_swing. S1 against S2 feedthrough needs none either,
because every switch opens and closes once a period and its gate charge comes
back within the 10 ns that flatness leaves out, and the charge that a pulse
delivers is set by the sink alone.

Crossings of the ranges
-----------------------

``make crossings`` runs each block's shortest bench at four conditions that no
sign-off corner makes: slow and cold (ss, -20 C, 3.0 V, VDDL 1.60 V), fast and
hot at low supply (ff, 85 C, 3.0 V, VDDL 1.60 V), and passives against
transistors (ss at -20 C and 3.0 V with resistors and capacitors low, ff at 85 C
and 5.5 V with them high). The bridge is the extracted one, and the level shifter
also runs at 5.5 V over 1.60 V as in its row shifter_crossing.

=====================  =========  ============  ===========  ============  ============
Figure                 slow_cold  fast_hot_low  ss, RC low   ff, RC high   Limit
=====================  =========  ============  ===========  ============  ============
nonoverlap_min_ns      0.680      0.743         0.676        0.493         at least 0.3
nonoverlap_max_ns      0.753      0.805         0.751        0.533         at most 0.9
strobe_lead_ns         1.34       1.27          1.34         0.72          at least 0.5
sink_clear_ns          95.4       95.7          95.8         98.8          at least 0
gap_n_min_v            0.939      0.980         0.897        3.95          at least 0.75
watchdog_ns            947        944           833          470           300 to 1500
r_hs_ohm               38.3       45.3          38.3         29.8          at most 50
r_ls_ohm               53.2       45.7          53.2         23.5          at most 60
r_s1_ohm               53.0       39.8          53.0         18.0          at most 60
cap_swing_v            0.487      0.487         0.548        0.435         at most 0.6
comp_offset_mv         1.12       0.88          1.15         1.51          at most 30
kickback_mv            0.40       0.52          0.40         1.96          at most 10
fullscale_ua           1002.1     1002.2        1002.1       1005.4
vth_v                  0.819      0.949         0.738        1.083         0.80 to 1.00
shifter fall (ns)      1.39       1.27          1.39         0.76          at most 5
=====================  =========  ============  ===========  ============  ============

Every block works at every crossing, and every row holds but vth_window. VTH
follows the sink's own compliance, which rests on the same poly resistors, so it
moves with the resistors against the transistors. It stays listed in
signoff/pending as crossing_vth. The powerup_discharge, watchdog_quiet,
phase_windows, low_side_after_s1 and forced_discharge_order rows also hold at
every crossing.

Request withdrawn in the pre-set (R13)
--------------------------------------

The preset_abort deck asks for a cathodic phase and withdraws the request 100 ns
later, so the controller sees the withdrawal in the pre-set. It prints the
lowest N after the withdrawal, the largest VB excursion and the charge that
reaches the electrodes. It ran at the three corners on the controller before
and after its abort path was changed (``signoff sim`` with the deck in a review
configuration, while designing, on the extracted bridge of commit 8ae4830 and
the controller of commit 8ae4830 against the one of commit bdb008d). The deck is
now a bench of the sign-off with its row preset_abort_n.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, before
     - ss_cold, before
     - ff_hot, before
     - tt, after
     - ss_cold, after
     - ff_hot, after
   * - lowest N (V)
     - 1.473
     - 0.101
     - 4.278
     - 1.999
     - 1.073
     - 4.326
   * - VB excursion (mV)
     - 26.8
     - 11.2
     - 46.6
     - 27.2
     - 17.5
     - 46.6
   * - electrode charge (pC)
     - 0.23
     - 0.12
     - 0.57
     - 7.53
     - 10.04
     - 4.49

Before the change S1 and S3 opened at the edge where the sink left N, and N
collapsed at ss_cold. The tail keeps N above the sink's compliance. The VB
excursion comes from the steering itself and is the same on both paths. The
low side closes for two cycles with no sink current, which moves a few
picocoulombs through the electrodes, 10 uV on the 1 uF electrode.

Model at the crossings (vth_window)
-----------------------------------

The model bench at the four crossing corners (``signoff sim benches/review.toml
model`` on the circuits of commit bdb008d, while the datasheet was written)
shows what the missed VTH window means for a user. The comparator's trip on N
follows the sink's knee, the N at which the full-scale sink falls 2% below its
saturated line, because both rest on the same poly resistors. Over 100 pulses
of 150 us on the nominal load N stays well above the trip, and no compliance
flag is raised.

=====================  =========  ============  ===========  ============
Figure                 slow_cold  fast_hot_low  ss, RC low   ff, RC high
=====================  =========  ============  ===========  ============
comparator trip (V)    0.818      0.949         0.737        1.084
sink knee (V)          0.428      0.529         0.421        0.539
lowest N, 150 us (V)   1.214      1.226         1.150        3.828
compliance flags       0          0             0            0
model_agreement (%)    0.22       0.43          0.13         0.32
=====================  =========  ============  ===========  ============

The trip stays at least 0.31 V above the knee and at least 0.27 V below the
lowest N (fast_hot_low), so the comparator flags before the sink leaves its
compliance and raises no flag on the nominal load at every crossing. Both drift
rows stay below 1e-13 mV there. The fixed 0.80 to 1.00 V window of vth_window is
still missed at the two crossings of passives against transistors, and the item
stays listed.

Single faults (R27)
-------------------

``make single-faults JOBS=3`` ran every case of the single-fault analysis on
transistors with the bridge and the sink extracted, three at once on a machine
of 8 cores: 29 cases at tt, then electrode_open, ls_stim_closed and sink_on_n,
the three of least DC margin at tt, at ss_cold and ff_hot. These 33 runs used
the tree of commit e7fefa1, from 23:27 on 2026-12-23 to 00:31 on 2026-12-24,
and took 158 to 598 s each. The two clock-stop cases failed to run there,
because ``signoff sim`` refused to set clock_stop on a deck that never used
{clock_stop}; they ran again on commit 5093822 with the rig's stop time braced
(committed as ac6a9d7) with ``python -m analysis.single_faults --only
clock_stop_cathodic clock_stop_anodic --least 0``, 146 and 199 s. The table is
``doc/single_faults.rst``, written by the runner from its results, failures
included; the datasheet's section Single faults includes it and reads it.

Four runs miss the 10 nA criterion: the open electrode at all three corners
(412 to 953 nA over the first microsecond of the interphase, the floating
E_STIM recharging through the 100 kOhm electrode) and LS_STIM stuck closed at
ff_hot (22.2 nA in discharge, X's leakage at 85 C fed through the pins). Both
stay listed in signoff/pending with these figures; neither was mended, and no
mend was tried. The other cases that were run only at tt (every other stuck
switch, the losses and the electrode short) were not run at ss_cold or ff_hot.

