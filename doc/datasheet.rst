geopulsedriver datasheet
========================

geopulsedriver is a SKY130 hard macro that drives the electrodes of an
implantable phrenic-nerve pacer. It sinks a programmed current of up to 1 mA in
256 steps of 3.922 uA and delivers it as biphasic pulses. The sink current is
chopped at 10 MHz between two on-chip 100 pF MIM blocking capacitors. One
capacitor carries the load current for half a clock period while the other is
shorted, so neither ever holds more than one half-period of charge and no DC
path can reach the electrodes. After each pulse the electrodes are shorted, so
the charge that the pulse left on them decays passively. A test mode checks the
electrode path for an open.

The analog part runs from VDD on 5 V devices of the PDK. A small controller on
VDDL sequences the pulse and reaches the analog part through level shifters.
Nothing is trimmed, so every figure in this datasheet is untrimmed.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 10 14 60

   * - Pin
     - Direction
     - Domain
     - Function
   * - VDD, VSS
     - supply
     - 3.0 to 5.5 V
     - bridge, sink, reference, phase generator and comparator
   * - VDDL
     - supply
     - 1.60 to 1.95 V
     - controller and the low side of the level shifters
   * - IREF
     - input
     - analog
     - reference current of 7.843 uA (2 LSB) into a cascoded diode
   * - CLK
     - input
     - VDDL
     - 10 MHz chopping and controller clock, 50% duty
   * - RST_N
     - input
     - VDDL
     - asynchronous reset, low puts the bridge in discharge
   * - PHASE[1:0]
     - input
     - VDDL
     - 00 discharge, 01 cathodic, 10 anodic, 11 interphase, sampled at the
       rising CLK edge
   * - CODE[7:0]
     - input
     - VDDL
     - amplitude, latched when a pulse leaves discharge and held until it
       returns
   * - TEST
     - input
     - VDDL
     - a rising edge in discharge starts the electrode test
   * - E_STIM, E_RET
     - analog
     - 0 to VDD
     - stimulating and return electrodes
   * - COMPLY_ERR
     - output
     - VDDL
     - low headroom seen twice in a row in an active phase, cleared when the
       next phase starts
   * - TEST_DONE, TEST_OPEN
     - output
     - VDDL
     - electrode test finished, open electrode found

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Least
     - Typical
     - Greatest
   * - VDD (V)
     - 3.0
     - 3.6
     - 5.5
   * - VDDL (V)
     - 1.60
     - 1.8
     - 1.95
   * - Temperature (C)
     - -20
     - 27
     - 85
   * - CLK frequency (MHz), duty 49 to 51%
     -
     - 10
     -
   * - Electrode load
     -
     - 1 kOhm in series with 1 uF, with 1 pF from each pin to ground
     -
   * - Phase length at full scale (us)
     -
     - 150
     -

The sign-off corners are tt (3.6 V, 27 C, VDDL 1.8 V), ss_cold (3.0 V, -20 C,
VDDL 1.60 V, resistors and capacitors high) and ff_hot (5.5 V, 85 C, VDDL
1.95 V, resistors and capacitors low). Load flatness is also held at two
crossings of these ranges that no corner makes, slow devices at 85 C and 3.0 V
and fast devices at 85 C and 5.5 V, both with resistors and capacitors high.
Full scale also holds at 2.7 V at ss_cold, which is printed as a stretch figure
and gates nothing.

Using the driver
----------------

The figures in this section come from the CI run of commit 9f3fe8a, whose every
row is in the table under Characteristics, unless another run is named.

Hold RST_N low while the supplies come up. After VDD and IREF reach their
range, wait at least 25 us before the first pulse. The sink's bias settles over
that time, and a pulse sent earlier can deliver from no current to over twice
its setting: after a 1 us ramp of VDD and IREF, the first cathodic phase asked
for 5 us after the ramp delivered 0.48 mA (tt), 0.002 mA (ss_cold) and 2.03 mA
(ff_hot) at full scale, and 1.45, 1.80 and 1.03 mA when asked for 10 us after it
(make review-powerup, review runs). Asked for 25 us after the ramp it stays
within the full-scale limits (row powerup_first_pulse). With VDDL or the clock
absent the phase generator puts the bridge in discharge on its own, and a VDD
ramp from 0 in 2 us ends in discharge at every corner with 2.1 to 2.7 pC through
the electrodes (powerup bench).

A pulse starts when PHASE leaves 00. The controller latches CODE, enables the
selected bits of the sink into their dump and opens the electrode short. The
enable moves the sink's bias by a few millivolts, which settles with about 1 us
(pulse bench design runs, design notes),
so you should ask for interphase (11) at least 1.5 us before the first active
phase; the electrode test arms for two cycles only, and after that arm the load
current averaged over each clock period stays within 0.13% of its burst's mean
at 3.0 V (rows test_arm_vcas_shift and test_arm_period_current). A typical pulse
is therefore interphase for 1.5 us, cathodic (01) for the phase length,
interphase for the gap between phases, anodic (10) for the same length and
discharge (00). CODE must not change the charge balance of a pulse, so it is
held from the start of the pulse until it returns to discharge, whatever the
host drives in between.

Between phases the bridge is held. The replica switch RP and the capacitor
switches S2, S3 and S4 are closed with the sink in its dump, so the bridge node
X, both capacitors' top plates and the sink node N rest at VDD through RREP, a
poly resistor that stands for the 1 kOhm electrode. The hold is the state of a
cleared mode register, so power-up, reset and the watchdog reach it as well.

Each active phase starts with one pre-set cycle, the hold with the sink steered
into N and the low side still open, so RREP puts X near where the load will
hold it. At the first falling CLK edge S4 opens, then RP opens and the low side
closes while S2 stays closed, so the load current starts within a few
nanoseconds. A
phase ends in three cycles. At its last chopping edge the sink is steered into
its dump, S1 opens and S2 closes and stays closed, so N keeps its path while
the sink's current falls and never floats. One cycle later the low side opens
and RP closes, and one cycle after that S3 and S4 close into the hold. If the
host withdraws a request during its pre-set, the phase ends the same way.

The comparator decides at every CLK edge whether N, the sink node, has fallen
below VTH (about 0.89 V). The controller ignores the first pair of decisions of
each phase. Two low decisions in a row, of the two half-periods or of one
capacitor's ramps, set COMPLY_ERR, which stays set until the next phase starts.
COMPLY_ERR tells you that the load or the amplitude leaves too little headroom
for the programmed current.

A rising TEST edge in discharge runs the electrode test: two cycles with the
sink in its dump, a pre-set, up to eight cycles of cathodic current at full
scale, then the same anodic, then discharge. TEST_OPEN rises when the
comparator sees low headroom twice in a row, which a 100 kOhm open electrode
gives within 5 cycles of the sampled TEST edge. TEST_DONE rises when the test
returns to discharge.

If no CLK edge reaches the phase generator for 0.37 to 1.07 us, it forces
discharge on its own. It steers the sink into its dump first, then opens the
low side and enters the hold, and shorts the electrodes within 1.08 us of the
last edge (clock_loss and vddl_loss benches).

The replica stands for the 1 kOhm bench load. On other loads the first 10 to
20 ns of each phase settle with the load's own resistance: 10 ns after the
first edge the load current is 10.5% high on 500 Ohm, and 16.9% and 29.7% low
on 1.5 kOhm and 2 kOhm (short pulse at tt, make review-edges, review runs).

Main curves
-----------

The plots are drawn by ``analysis/figures.py`` from the CI run of commit
9f3fe8a. The full-scale biphasic pulse at tt, 10 us of each phase as the transistor
benches run it, with the load current on top and both blocking capacitors'
voltages below. Each capacitor ramps for one half-period and is shorted for the
next.

.. image:: pulse_tt.png

The first chopping edges of the cathodic phase at tt, against the setting and
the 10% band of the load-flatness row. The row leaves out 10 ns on both sides of
every switching edge.

.. image:: first_edge_tt.png

DNL at the 127 to 128 carry under 30 fixed-seed mismatch samples at each
corner.

.. image:: dnl_carry.png

The drawn bridge, pictured by ``layout/picture.py`` from the layout
script's GDS: the two blocking capacitors as interleaved MIM rows with a
dummy ring, and the switches along one edge.

.. image:: hfcs_bridge_layout.png

The drawn sink, pictured by the same script: the 19 x 19 common-centroid array
of mirror units, its outer ring dummies, each unit's cascode and steering
switch pair beside it, and the bits' steering logic along the left side.

.. image:: dac_sink_layout.png

Characteristics
---------------

Every row of the specification and every own row of the design is in the table
below, at every corner where it runs, with its limit, its figure, the level that
made it and its status in the sign-off run named above the table. The levels
are:

model
   the real-number SystemVerilog model with the controller RTL in the loop,
   whose parameters come from block simulations at the same corner (sink,
   reference, comparator and the extracted bridge)
schematic
   transistors from the blocks' SPICE netlists, with estimated wire loads
extracted bridge and sink
   transistors, with the bridge and the sink simulated from their extracted
   layouts (Magic, capacitance only, parallel fingers merged) and every other
   block from its schematic
extracted bridge
   the same with the bridge extracted, on benches that hold no sink
extracted sink
   the same with the sink extracted, on benches that hold no bridge
RTL in Icarus
   the controller's self-checking bench and reset test
routed controller
   the controller through the stock OpenROAD flow on sky130_fd_sc_hd
sum of rows
   a goal that adds figures of other rows

The transistor benches run the controller RTL inside ngspice through d_cosim,
with real edges into the level shifters. Each pulse figure on transistors is
taken from 10 us phases, but at the crossings and after power-up, where the
phases last 2 us, and the 150 us phases at 20 Hz run on the model.

.. include:: datasheet_rows.rst

Single faults
-------------

The bridge keeps a blocking capacitor or an open switch in every path through
the load, so that no single fault drives DC through the tissue. Each case below
was run on transistors, with the bridge and the sink extracted, by ``make
single-faults`` (run recorded in the review runs): a stuck switch or the sink
stuck steering into N is a patch of the driver's top level that holds one gate
net at a supply, and a stopped clock, lost VDDL, an asserted RST_N, a 10 Ohm
short or a 100 kOhm open electrode is a bench setting. Each run is an electrode
test, then a full-scale pulse of 2 us phases with a 1.5 us interphase, on the
1 kOhm load with its 1 uF shorted, so that any DC through the electrodes shows
on the resistor. Losses come 1 us into the cathodic or the anodic phase. The
charges are taken over each phase's span, the DC as the mean load current over
1 us of the armed rest before the cathodic phase, of the interphase and of the
discharge after the pulse, and the largest current over the pulse. Every case
ran at tt, and the three with the least DC margin there also at ss_cold and
ff_hot. The cases ran with RREP 9.5 um long, before it was shortened to
7.9 um, and have not run again since.

.. include:: single_faults.rst

What this shows, and what the driver does not do:

- No case drives DC through the load from a steady path but one: LS_STIM stuck
  closed at ff_hot passes 22.2 nA in discharge, over the 10 nA criterion (0.5
  nA at tt, 0.3 nA at ss_cold). The stuck switch joins E_STIM to X, and what
  X leaks at 85 C, about 0.1 uA by the currents in the load and the short,
  reaches VDD through RREP or through the pins, so HS_RET, the load and the
  electrode short feed most of it. It stays listed in signoff/pending.
- The open electrode reads 412 to 953 nA over the first microsecond of the
  interphase. The cathodic phase pulls E_STIM down with X, since no load
  current flows, and after the phase E_STIM floats in the hold and recharges
  through the 100 kOhm electrode with about 0.2 us, about 1 pC in all at tt.
  It is a recharge, not a steady path, but it misses the criterion as it is
  measured, and it stays listed too.
- A stuck-closed high or low side, or a lost clock, VDDL or reset inside a
  phase, removes or shortens a phase: up to one phase's charge stays on the
  electrode (0.8 to 1.9 nC here, up to 150 nC on a 150 us phase). The passive
  discharge through the electrode short returns it: none of these faults
  touches the short or the load, so the model's cathodic-only run (row
  drift_cathodic, every phase's charge left, 100 pulses of 150 us at 20 Hz)
  is their case, and it keeps the electrode within 1e-13 mV before each pulse
  at every corner.
- COMPLY_ERR and TEST_OPEN flag a stuck-open switch in the load's path
  (HS_STIM, HS_RET, LS_STIM, LS_RET, S1 to S4) and the open electrode. The
  driver does not detect a stuck-closed switch, RP stuck open, the sink stuck
  steering into N, the electrode short SL stuck open or closed, a shorted
  electrode, or a lost clock, VDDL or reset: the watchdog and the reset end the
  pulse in discharge, but nothing is flagged, so a lost phase is not reported
  to the host.
- With SL stuck open nothing returns a pulse's imbalance: a 2 us pulse leaves
  0.10 nC here, as the cases that keep both phases whole do (S1 to S4 stuck
  closed), and it builds up on the electrode from pulse to pulse. With SL
  stuck closed the load takes a quarter of the current. A 10 Ohm electrode
  draws up to 11.2 mA, the largest current over its pulse.

Model
-----

The model (``model/hfcs_driver_model.sv``) solves each half-period and each gap
between pulses in closed form, with the sink current from the code, the measured
LSB and the sink's output conductance and knee, the switch resistances of the
extracted bridge, both blocking capacitors, N's capacitance to ground, the
electrode as 1 kOhm in series with 1 uF, and the passive discharge through the
electrode short. N's capacitance follows the ramp and gives part of the sink
current, so the load carries less of it as a half-period ends and N sits higher.
The controller RTL runs in the loop and sees the comparator's decisions from the
modelled N against the comparator's measured trip. The model bench measures the
blocks at the corner on the extracted bridge and sink, runs 100 biphasic pulses
(150 us cathodic, 2 us interphase, 150 us anodic at 20 Hz) and 100
cathodic-only pulses, and compares the model's mean cathodic current, N and the
capacitor swing at the half-period ends over a 1 us window with a whole-driver
transistor run of the same window. The drift rows are the electrode voltage just
before the 101st pulse against the same before the first.

Limits
------

These items stand open in the sign-off, and you may meet them:

- VTH follows the poly resistors as the sink's compliance does, so at the
  crossings of the corners where resistors and transistors move apart it leaves
  its 0.80 to 1.00 V window (0.738 V at ss with resistors low, 1.083 V at ff
  with resistors high, crossing review runs). The comparator still trips at
  least 0.31 V above the sink's knee there, and the model raises no flag on the
  nominal load at those crossings (review runs).
- The replica in the pre-set stands for the 1 kOhm bench load, so other loads
  settle over the first 10 to 20 ns of each phase (Using the driver).
- The first edge of each phase also depends on the capacitance at the
  electrode pins. The load-flatness figures are taken with 1 pF from each pin
  to ground. With none, load flatness still holds, at 4.1% (tt), 6.4%
  (ss_cold) and 5.6% (ff_hot), and at 9.1% and 8.4% at the crossings of slow
  devices at 85 C and 3.0 V and of fast devices at 85 C and 5.5 V with
  resistors and capacitors high (short pulse, make review-edges, review runs).
- N holds 3.5 to 3.7 pF to ground with the sink and the bridge drawn, against
  the plan's 2 pF (model bench's block figure c_n_pf, CI run of 9f3fe8a). Each
  picofarad takes 1% of the load current during each capacitor ramp and gives
  it back just after the next edge, so by that estimate the load current
  between edges sits about 3.5% below its period's mean, which the
  load-flatness row includes.
- The sink's steering kick cancellation is sized at full scale. At low codes it
  gives back more charge than the select lines couple into VB, about 1.7 mV at
  code 1 by estimate (no bench has read it), which would read as a current
  about 0.7% high early in a phase, settling with about 1 us.
