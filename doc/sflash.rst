.. ------------------------------------------------------------------
.. sflash.rst    stochastic flash comparator bank, datasheet
.. ------------------------------------------------------------------

=======================
Stochastic flash bank
=======================

1. Design
=========

sflash_bank holds 31 identical StrongARM comparator units in one row,
all one cell in one orientation, with one dummy unit at each end. The
units share vin and vref, and the spread of their offsets sets the
reference levels of the stochastic flash, so that the number of units
at 1, n_H, follows Eq. 5 of "A Delta-Sigma ADC with Stochastic
Quantization" (Section 2). vin and vref run as met3 trunks below the
row with one drop per unit at the same place in every unit. clk is
buffered once at the row centre by two inverters and runs as a met3
trunk. The dummies take vref on both inputs and have clk on vss. A p+
ring on vss and an n+ ring on vdd enclose the row.

The ports of the bank are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 16 64

   * - Port
     - Direction
     - Meaning
   * - clk
     - in
     - 100 MHz clock, the units evaluate while it is high
   * - vin
     - in
     - common input
   * - vref
     - in
     - common reference, 0.9 V
   * - hit[30:0]
     - out
     - unit decisions, held while clk is low
   * - vdd, vss
     - supply
     - 1.8 V nominal

The unit is 10.10 um by 14.82 um, and its floorplan, sizes and own
rows are given in its datasheet, "Stochastic flash unit". The bank is
clean in DRC, LVS with sizes and extraction, and its area is given with
the other figures in section 4.

2. Offset ramp
==============

The bank_ramp bench steps vin once per clock cycle through vref ±130 mV,
in steps of 8 mV within 60 mV of vref and 14 mV beyond (26 samples).
vin moves 1 ns into each cycle, while the units are in reset, and each
decision is paired with the vin applied before the rising edge that
started it. Every hit carries 15 fF, which stands for the routed hit
wire and the logic's input.

The trip point of a unit is the midpoint between its last sample at 0
and the first sample of its final run of 1s, and its offset is the trip
point less vref. A unit that is 1 at the first sample or 0 at the last
is censored at that end of the window and counted in censored_units.
sigma_mv is the sample deviation of the 31 offsets and mean_offset_mv
their mean. fit_sigma_mv comes from a likelihood fit of Eq. 5 to n_H
against vin alone, read on the same grid, and fit_sigma_error_pct
compares it with sigma_mv. threshold_error_sigma is the worst distance,
in fitted sigmas, between the input at which n_H first reaches n_th and
Eq. 7, over n_th from 6 to 26.

A Monte Carlo sample ramps upwards only, so every trip point follows a
decision of 0. The nominal run of each corner, without mismatch, also
ramps back down on the same grid and then adds ten cycles in which vin
alternates 50 mV above and below vref, so that every hit toggles in
every cycle. power_uw is the bank's vdd power over those ten cycles,
clock buffer included, and it is left out unless all 31 hits follow vin
in every one of them. The samples step 100 ps and the nominal runs
50 ps, as settled by the convergence run in section 5.2 of the design
review.

3. Transfer and offset spread
=============================

The figures below are drawn by ``python -m sugra.report`` from the
sample runs of bank_ramp at tt in the CI run of commit 1b07c0f
(``signoff run signoff/sflash.toml``), and are committed with it. The first shows n_H of one
bank (sample 1) against vin with the fitted Eq. 5.

.. image:: figures/sflash_transfer.png

The second gives the offsets of the 930 units of the 30 banks at tt,
one bar for each step of the ramp, against the normal of their mean and
deviation (+0.32 mV and 16.04 mV).

.. image:: figures/sflash_offsets.png

Over the 30 banks at tt, the bank sigma ranges from 13.45 mV to
18.87 mV and the bank mean from -5.16 mV to +5.94 mV (13.68 mV to
20.13 mV and -5.42 mV to +5.94 mV at ss_hot, 12.63 mV to 18.24 mV and
-4.39 mV to +5.68 mV at ff_cold). No unit was censored and none
toggled in any of the 93 runs. Single banks
leave the ±3 mV of mean_offset while the mean over 30 banks holds it,
as the specification's rows are written.

The third gives every unit's offset against its place in the row (hit
bit 0 at the left end to 30 at the right), with the mean of each place
over the 30 banks and the least-squares line through all 930 offsets.
A spread that is systematic rather than random would show here as a
trend.

.. image:: figures/sflash_offset_trend.png

The table gives the slope with its standard error, from the residuals
of the 930 offsets, at each corner. The three corners share their
mismatch draws, so they are not three independent tests.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - slope (mV per place)
     - -0.128
     - -0.145
     - -0.114
   * - standard error (mV per place)
     - 0.059
     - 0.062
     - 0.057
   * - slope over its standard error
     - -2.19
     - -2.35
     - -2.01
   * - line at place 0 (mV)
     - +2.24
     - +2.59
     - +2.01

The slope at tt amounts to -3.9 mV from one end of the row to the
other, a quarter of the unit's sigma, and lies 2.2 standard errors from
zero, which one test in about 35 would give by chance. The bank
without mismatch has a systematic part of the same sense. Its highest
trip point is that of unit 0 (+0.82 mV at tt) and its lowest that of
unit 30 (-0.92 mV), from the timing bench of section 7, whereas a
row of equal units would trip together. A line through those two alone
would give -0.058 mV per place, 1.2 standard errors from the Monte
Carlo's slope. The runs here do not tell whether the middle units
follow a line or only the end units, whose outer neighbour is a dummy
that never switches, stand apart. The trip point of every unit of the
nominal bank has not been bisected.

4. Specification
================

The table gives the figures of the extracted bank from
``signoff run signoff/sflash.toml`` in the CI run of commit 1b07c0f. The
rows with samples hold the mean over 30 banks at each corner.

.. list-table::
   :header-rows: 1
   :widths: 28 18 14 14 14 12

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Verdict
   * - offset_sigma (mV)
     - 10 to 25
     - 16.02
     - 16.92
     - 15.53
     - met
   * - mean_offset (mV)
     - -3 to 3
     - +0.32
     - +0.41
     - +0.30
     - met
   * - fit_recovery (%)
     - -6 to 6
     - -0.02
     - -0.01
     - -0.03
     - met
   * - decision_time (ns)
     - 10
     - 5.24
     - 9.04
     - 3.56
     - met
   * - power (µW)
     - 600
     - 506.6
     - 411.6
     - 585.0
     - met
   * - area (µm²)
     - 10,000
     - 8916.5
     -
     -
     - met
   * - threshold_accuracy (sigma), stretch
     - 0.2
     - 0.44
     - 0.42
     - 0.43
     - missed

The power row is met at every corner, with 15.0 µW to spare at
ff_cold. The trimmed unit draws 94.17 fC per cycle at ff_cold from vdd
and clk together (section 6), which makes 569.3 µW for 31 units at
1.95 V and 100 MHz, so the clock trunk and buffer take the remaining
15.7 µW. Against the bank of commit 10fca7b (546.5, 443.8 and 632.1 µW)
the trim saves 39.9, 32.2 and 47.1 µW at tt, ss_hot and ff_cold.

The device list of the unit changed with the trim, and the fixed seeds
draw each device's mismatch in the order of the extracted netlist, so
the 30 banks are new draws. offset_sigma moved from 14.82 mV to
16.02 mV at tt. A Monte Carlo of 200 samples of the extracted unit at
tt gave 15.14 mV before the trim and 14.92 mV after it ("Stochastic
flash unit", section 5), so the change is the draw and not the circuit.
threshold_accuracy is out of reach bank by bank, because the n_th-th
of 31 offsets scatters about its expected value by about 0.2 sigma near
the centre.

Note that fit_recovery is met by construction. The likelihood fit of
Eq. 5 matches the variance of the n_H histogram, which on a bank whose
units each change once is the bank's own, so the row also passes banks
with a uniform or bimodal spread (Design review, section 4.1,
finding 13).

5. Power estimate
=================

sugra.analysis.power estimates the bank's power as C V^2 f from the
extracted netlist, with each node's wiring capacitance, its gate and
junction capacitance from the kit's tt device constants at zero bias,
and an activity for each node kind. The nominal bank_ramp run prints the
estimate and the ratio of the simulated power to it, and the own row
power_agreement holds that ratio between 0.9 and 1.2 at tt. The CI
run of commit 1b07c0f gave 531.2 µW against 506.6 µW, a ratio of 0.95.

6. Unit rows
============

The unit's own rows are measured on the extracted unit alone. The
table gives the figures of the same runs, and the unit's datasheet,
"Stochastic flash unit", gives its design and the study behind its
sizes. The noise bench's short form takes 300 trnoise decisions a
level. Its standard error is 4.16% of noise_mv at every corner
(noise_precision, at most 5%), and noise_agreement reads 1.11, 1.05
and 1.00. trnoise does not repeat from run to run, so the noise figures
move by a few percent between runs. unit_decision runs the cm_range deck at vref 0.9 V alone
(about 22 s a corner), the same simulation as the sweep's step there.

.. list-table::
   :header-rows: 1
   :widths: 28 18 14 14 14 12

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Verdict
   * - unit_offset (mV)
     - -1 to 1
     - -0.07
     - -0.12
     - -0.07
     - met
   * - unit_memory (mV)
     - 1
     - 0
     - 0.05
     - 0
     - met
   * - unit_sigma (mV), 30 samples
     - 10 to 25
     - 19.48
     - 20.51
     - 18.97
     - met
   * - noise (mV)
     - 4
     - 0.64
     - 0.67
     - 0.55
     - met
   * - unit_decision (ns)
     - 3.5
     - 1.99
     - 3.34
     - 1.32
     - met
   * - unit_charge (fC)
     - 90
     - 88.48
     - 80.09
     - 94.17
     - missed at ff_cold, out of reach
   * - cm_low, cm_high (V)
     - 0.9
     - 0.8 to 1.4
     - 0.9 to 1.4
     - 0.8 to 1.4
     - met

7. Decision time
================

The decision_time row holds the whole path from the bank's clk pin to
the logic's out register in one 10 ns period. The timing bench
(sugra.sflash.timing_bench) first times the bank on its own, without
mismatch. Every hit carries 15 fF for the wiring to the logic and the
routed load of its logic pin (Liberty pin capacitance and extracted
wire, at most 4.1 fF). A preset cycle at vref - 50 mV sets every SR
latch to 0, and the highest trip point of the 31 units is found by
bisection to 1 µV. Two decision cycles then sit 1 mV and 0.1 mV above
it, each after its own preset, and the time from the clk pin crossing
vdd/2 to the last hit crossing vdd/2 is read in each. The falling
direction is timed alike, from a preset at vref + 50 mV and the lowest
trip point. The difference of the two times gives the regeneration
constant tau, and each direction's bound is its 1 mV time plus
tau ln(10^6), which leaves a few late decisions in a million
conversions at mid-scale. decision_ns is the slower bound.

OpenSTA then times the routed logic (``make logic``) at the matching
Liberty corner, with parasitics extracted by the kit's calibre rules,
the logic's own SDC and decision_ns as the input delay of hit.
total_ns is 10 ns less the worst setup slack, so it holds the clock
buffer, the decision, the count and compare, setup and clock
uncertainty.

The transient starts from 0 V on every node and clk low for 1 ns, with
no operating point, because the latches hold either state while clk is
low and the patched bank of section 8 had none at ff_cold. The table
gives the figures of the CI run of commit 1b07c0f.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - highest / lowest trip point (mV)
     - +0.822 / -0.924
     - +0.814 / -0.977
     - +0.788 / -0.892
   * - rising, 1 mV / 0.1 mV (ps)
     - 1658.4 / 1825.5
     - 2447.5 / 2751.4
     - 1248.8 / 1351.2
   * - falling, 1 mV / 0.1 mV (ps)
     - 1652.9 / 1818.5
     - 2468.5 / 2770.7
     - 1241.1 / 1341.9
   * - tau, rising / falling (ps)
     - 72.6 / 71.9
     - 132.0 / 131.2
     - 44.5 / 43.8
   * - bound, rising / falling (ns)
     - 2.661 / 2.647
     - 4.271 / 4.282
     - 1.863 / 1.846
   * - clock buffer (ps)
     - 495
     - 636
     - 431
   * - logic, hit pin to out register (ns)
     - 2.297
     - 4.370
     - 1.452
   * - setup slack (ns)
     - 4.758
     - 0.964
     - 6.437
   * - total_ns
     - 5.242
     - 9.036
     - 3.563

The latest hits are those of the two end units, unit 0 rising and
unit 30 falling, whose trip points lie about 0.9 mV from the row's
middle in opposite senses. Before the trim the falling decision was the
slower at every corner, by about 0.1 to 0.2 ns. The output inverter's
pfet is now 0.42 um against 1.0 um, so the rising hit is slower, and
the two directions lie within 17 ps of each other, the rising one the
slower at tt and ff_cold.

At ss_hot the decision takes 4.282 ns against the 4.0 ns that the
plan gives the clock buffer and the unit together. The buffer takes
0.64 ns against its 0.5 ns, and the end unit takes about 3.65 ns
against its 3.5 ns. The logic's SDC holds hit at 4.3 ns, the decision
rounded up to the next 0.1 ns, and the 10 ns row is met with 0.96 ns
of slack. ``make logic`` routes the block with that delay.

The own row hit_margin holds the logic's SDC delay on hit (4.3 ns) no
earlier than the decision at every corner, so the logic stays signed
off with a hit as late as the bank's. It reads 1.639, 0.018 and
2.437 ns at tt, ss_hot and ff_cold. Two approximations remain in
total_ns. OpenSTA drives hit through buf_2 with a slew of about 46 ps,
while the unit's hit moves in about 240 ps into 20 fF at ss_hot, which
makes total_ns read about 0.07 ns low there. The hit delay also counts
from the mean clock arrival at the logic's registers, so total_ns holds
the logic's own clock latency of about 0.5 ns at ss_hot as well, which
makes it read high until the bank and the logic share one clock net.

The bank's decision is compared at tt with the unit's own from the
cm_range bench (2030.5 ps falling, 1865.6 ps rising, tau 71.8 ps and
72.4 ps). In a run of the timing bench before commit d536be5 the bank's
bounds exceeded them by the clock buffer's 495 ps and a further 160 ps
(6%), the end unit's share of the trunk and its heavier hit load, and
tau agreed within 0.2 ps. test_timing.py holds that agreement on the
recorded outputs of that run.

8. Faults
=========

Each fault below is a patch in tests/faults/ that signoff plants in a
copy of the project. The CI catches run on every landing, and the
release catches run under ``make release``.

.. list-table::
   :header-rows: 1
   :widths: 22 38 20 20

   * - Fault
     - Patch
     - Catch in CI
     - Catch at release
   * - wide_input_pair
     - input pair 10.0 um wide in sizes.toml and the unit schematic
     - unit_sigma, 8.32 mV to 9.99 mV, outside at every corner
     - offset_sigma
   * - latch_stub
     - a met5 plate on outp over a met4 plate on vss, +11.7 fF on outp
     - unit_offset, -49.78 mV to -51.93 mV
     - mean_offset
   * - half_tail, half_tail_bank
     - one of the two tail fingers removed in sizes.toml and the unit
       schematic
     - unit_decision, 3.62 ns at ss_hot
     - hit_margin, -0.26 ns at ss_hot
   * - bank_ring_ptap_cut
     - the bank's p+ ring without its right side
     - make check-layout
     - the same
   * - bank_ring_ntap_cut
     - the bank's n+ ring without its right side
     - make check-layout
     - the same

The CI figures are those of the fault runs in the CI run of commit
1b07c0f. The half_tail fault slows the integration phase of every unit.
The specification's timing row, decision_time, does not fail under it,
and no part of the design is slowed to catch it. The table gives the
figures of the patched unit and bank against the product. The unit
figures are those of the CI run, and the bank figures those of
``signoff sim signoff/sflash.toml timing`` on a copy of the tree of
commit 1b07c0f with the patch applied, because ``make release`` has not
been run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, product / half_tail
     - tt
     - ss_hot
     - ff_cold
   * - unit_decision (ns, at most 3.5)
     - 1.99 / 2.19
     - 3.34 / 3.62
     - 1.32 / 1.47
   * - bank decision (ns)
     - 2.661 / 2.858
     - 4.282 / 4.560
     - 1.863 / 2.008
   * - hit_margin (ns, at least 0)
     - 1.639 / 1.442
     - 0.018 / -0.260
     - 2.437 / 2.293
   * - decision_time, total_ns (ns, at most 10)
     - 5.242 / 5.439
     - 9.036 / 9.314
     - 3.563 / 3.707

In CI the fault is caught on unit_decision at ss_hot, which holds the
unit to its 3.5 ns share. The catch takes about 55 s on one core
(patch and build, then the unit at three corners at vref 0.9 V alone).
At release half_tail_bank fails hit_margin at ss_hot, because the bank's
decision moves 0.28 ns past the SDC's 4.3 ns. decision_time reads
9.31 ns at ss_hot with the fault, under its 10 ns, so the fault is a
miss of the specification's own timing row, and that row catches no
fault of the tail.

At ff_cold the patched bank had no operating point under signoff's
ngspice settings. The patch leaves no floating node: every net of the
patched unit and bank has at least two source or drain connections. The
latches hold either state while clk is low, gmin and source stepping
both failed, and ngspice's transient operating point then ran for over
20 minutes. The timing deck now starts from 0 V on every node, as
section 7 gives, and the patched bank runs at every corner, in about
3 minutes a corner with its two directions side by side.

The release catches of the two ramp faults have not been run by
signoff. signoff plants each fault on one core, so those two catches
take 180 bank runs in a row, an estimated six hours at about 120 s a
run on this machine.

As a probe short of the release catches, on the first drawn unit
(commit e2500c0, before the redraw, and not repeated since), eight
samples at tt of each patched and extracted bank were run through the
bank_ramp driver, with the headers of sign-off
samples 1 to 8 but outside signoff's own set-up, so the draws are not
those of the sign-off samples. Under latch_stub mean_offset_mv read
-57.0 mV to -62.6 mV and no unit was censored, so the ±130 mV window
holds the shifted units. Under wide_input_pair sigma_mv read 7.66 mV to
10.92 mV, 9.40 mV on average, so for that unit the release catch on
offset_sigma at tt was expected with a margin of about 0.6 mV.
