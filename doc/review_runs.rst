Review runs
===========

These runs cover the serious findings of the design review. Each was run with the
make target named in its heading on the schematic (first cut, every analog block as
transistors, controller RTL in Icarus). Misses are kept as they came out.

Non-overlap and edge order at every corner (R4, R5, R8)
-------------------------------------------------------

``make review-phase``, phase_gen bench at tt, ss_cold and ff_hot.

=====================  =====  =======  ======  ===============
Figure                 tt     ss_cold  ff_hot  Limit
=====================  =====  =======  ======  ===============
nonoverlap_min_ns      0.683  0.817    0.311   at least 0.3
nonoverlap_max_ns      0.714  0.973    0.542   at most 0.9
phase_mismatch_ns      0.21   0.306    0.12    at most 0.5
steer_lead_ns          0.769  0.959    0.587   above 0
strobe_lead_ns         0.835  1.031    0.571   at least 0.5
watchdog_ns            696    1076     370     300 to 1500
watchdog_false         0      0        0       0
powerup_discharge      1      1        1       1
=====================  =====  =======  ======  ===============

The non-overlap is 0.973 ns at ss_cold, over its 0.9 ns limit. It stays pending.

Clock or logic supply lost in a cathodic phase (R3)
---------------------------------------------------

``make review-loss``, clock_loss and vddl_loss benches at tt, ss_cold and ff_hot.
The loss comes 3 us into a full-scale cathodic phase, and the figure is the time
from the loss until the electrode gap stays under 20 mV.

=================  ======  =======  ======  =============
Bench              tt      ss_cold  ff_hot  Limit
=================  ======  =======  ======  =============
clock_loss (ns)    682.9   1063.8   356.0   at most 2000
vddl_loss (ns)     682.9   1063.8   356.0   at most 2000
=================  ======  =======  ======  =============

The two cases give the same times because without VDDL the clock input buffer of
phase_gen passes no edge, so both start the watchdog at the same last edge.

Phase start from a forced level (R2)
------------------------------------

``make review-preset``, the pulse bench at tt with X and N pulled through 100 Ohm to
ground, then to VDD, in the 450 ns before each pre-set. X and N read 0.000 V and
3.600 V at the end of the forcing, so the fixture acts.

==============  ========  ========  =============
Figure          ground    VDD       Limit
==============  ========  ========  =============
cathodic_ma     1.0034    1.0034    0.95 to 1.05
anodic_ma       1.0037    1.0037    0.95 to 1.05
cap_swing_v     0.509     0.509     at most 0.6
flatness_pct    17.94     17.66     at most 10
==============  ========  ========  =============

The pre-set removes the starting level from every figure but flatness, which moves
by 0.3 points. Flatness misses in both runs, as it does unforced, from the slow
first edge of each phase (see the design notes).

Bench clock at 49% and 51% duty (R4)
------------------------------------

``make review-duty``, the pulse bench at ff_hot, where the blocking capacitors are
smallest (88.4 pF).

==============  =========  =========  =========  ============
Figure          50%        49%        51%        Limit
==============  =========  =========  =========  ============
cap_swing_v     0.581      0.588      0.592      at most 0.6
cathodic_ma     1.0112     1.0112     1.0112     0.95 to 1.05
==============  =========  =========  =========  ============

The 50% column is the pulse bench at ff_hot in the same session
(``signoff sim`` of pulse at ss_cold and ff_hot). A 1% duty error moves the
swing by about 10 mV, and the largest swing keeps 8 mV of margin.

Overhead at the lowest code (second review, case 1)
---------------------------------------------------

``make review-low-code``, the pulse bench at tt with code 1. The same condition is
the row overhead_low_code.

=====================  ========  ===========
Figure                 code 1    Limit
=====================  ========  ===========
cathodic_ma            0.00394   (1 LSB)
analog_overhead_ua     127.9
overhead_ua            147.9     at most 200
=====================  ========  ===========

Unselected bits draw nothing, so the overhead at code 1 is within 8 uA of the
overhead at full scale.
