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

REVIEW_PRESET

REVIEW_DUTY
