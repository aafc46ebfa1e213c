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

The unit is 10.10 um by 15.06 um, and its floorplan, sizes and own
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
sample runs of bank_ramp at tt in the CI run of commit 10fca7b
(``signoff run signoff/sflash.toml``), and are committed with it. The first shows n_H of one
bank (sample 1) against vin with the fitted Eq. 5.

.. image:: figures/sflash_transfer.png

The second gives the offsets of the 930 units of the 30 banks at tt,
one bar for each step of the ramp, against the normal of their mean and
deviation (-0.30 mV and 14.93 mV).

.. image:: figures/sflash_offsets.png

Over the 30 banks at tt, the bank sigma ranges from 11.28 mV to
18.12 mV and the bank mean from -5.94 mV to +4.90 mV (12.14 mV to
19.46 mV and -6.19 mV to +5.68 mV at ss_hot, 11.27 mV to 17.28 mV and
-5.68 mV to +4.39 mV at ff_cold). No unit was censored and none
toggled in any of the 93 runs. Single banks
leave the ±3 mV of mean_offset while the mean over 30 banks holds it,
as the specification's rows are written.

4. Specification
================

The table gives the figures of the extracted bank from
``signoff run signoff/sflash.toml`` in the CI run of commit 10fca7b,
whose bank rows the CI run of commit d536be5 repeated to the last
digit, and decision_time from the latter. The rows with samples hold
the mean over 30 banks at each corner.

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
     - 14.82
     - 15.71
     - 14.35
     - met
   * - mean_offset (mV)
     - -3 to 3
     - -0.30
     - -0.41
     - -0.36
     - met
   * - fit_recovery (%)
     - -6 to 6
     - -0.04
     - -0.03
     - -0.04
     - met
   * - decision_time (ns)
     - 10
     - 5.29
     - 9.11
     - 3.59
     - met
   * - power (µW)
     - 600
     - 546.5
     - 443.8
     - 632.1
     - missed
   * - area (µm²)
     - 10,000
     - 8998.2
     -
     -
     - met
   * - threshold_accuracy (sigma), stretch
     - 0.2
     - 0.44
     - 0.42
     - 0.46
     - missed

The power row is missed at ff_cold and stands in signoff/pending. The
redrawn unit draws 101.7 fC per cycle at ff_cold from vdd and clk
together (section 6), which makes 614.8 µW for 31 units at 1.95 V and
100 MHz, so the clock trunk and buffer take the remaining 17 µW. 600 µW
needs about 96 fC per unit. threshold_accuracy is out of reach bank by
bank, because the n_th-th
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
power_agreement holds that ratio between 0.9 and 1.2 at tt. The run
gave 568.9 µW against 546.5 µW, a ratio of 0.96.

6. Unit rows
============

The unit's own rows are measured on the extracted unit alone. The
table gives the figures of the same runs, and the unit's datasheet,
"Stochastic flash unit", gives its design and the study behind its
sizes. The noise row is that of the CI run of commit d536be5, whose
short form takes 300 trnoise decisions a level against 500 before.
Its standard error is 4.16% to 4.18% of noise_mv (noise_precision,
at most 5%), and noise_agreement reads 1.01, 1.14 and 0.96.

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
     - 17.92
     - 19.15
     - 17.31
     - met
   * - noise (mV)
     - 4
     - 0.58
     - 0.73
     - 0.52
     - met
   * - unit_decision (ns)
     - 3.5
     - 2.03
     - 3.39
     - 1.34
     - met
   * - unit_charge (fC)
     - 90
     - 95.5
     - 86.4
     - 101.7
     - missed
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
wire, at most 3.1 fF). A preset cycle at vref - 50 mV sets every SR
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

The table gives the figures of the CI run of commit d536be5.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - highest / lowest trip point (mV)
     - +0.820 / -0.925
     - +0.813 / -0.979
     - +0.788 / -0.892
   * - rising, 1 mV / 0.1 mV (ps)
     - 1519.7 / 1686.7
     - 2238.8 / 2542.2
     - 1160.5 / 1262.4
   * - falling, 1 mV / 0.1 mV (ps)
     - 1696.7 / 1861.9
     - 2524.7 / 2826.8
     - 1272.8 / 1373.4
   * - tau, rising / falling (ps)
     - 72.5 / 71.7
     - 131.8 / 131.2
     - 44.3 / 43.7
   * - bound, rising / falling (ns)
     - 2.522 / 2.688
     - 4.059 / 4.337
     - 1.772 / 1.876
   * - clock buffer (ps)
     - 495
     - 636
     - 431
   * - logic, hit pin to out register (ns)
     - 2.310
     - 4.381
     - 1.461
   * - setup slack (ns)
     - 4.714
     - 0.891
     - 6.413
   * - total_ns
     - 5.286
     - 9.109
     - 3.587

The falling decision is the slower at every corner, and the latest
hits are those of the two end units, unit 0 rising and unit 30
falling. The end units' trip points lie about 0.9 mV from the row's
middle in opposite senses.

At ss_hot the decision takes 4.337 ns against the 4.0 ns that the
plan gives the clock buffer and the unit together. The buffer takes
0.64 ns against its 0.5 ns, and the end unit, with 20 fF on hit, takes
about 3.7 ns against its 3.5 ns. The logic's SDC therefore holds hit at
4.4 ns, and the 10 ns row is met with 0.9 ns of slack.

The own row hit_margin holds the logic's SDC delay on hit (4.4 ns) no
earlier than the decision at every corner, so the logic stays signed
off with a hit as late as the bank's. Two approximations remain in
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
     - unit_sigma, 8.25 mV to 10.07 mV, outside at two corners
     - offset_sigma
   * - latch_stub
     - a met5 plate on outp over a met4 plate on vss, +11.7 fF on outp
     - unit_offset, -50.37 mV to -52.56 mV
     - mean_offset
   * - half_tail
     - one of the two tail fingers removed in sizes.toml and the unit
       schematic
     - none, planted at release only
     - decision_time, not caught at ss_hot and tt (9.39 ns and 5.48 ns)
   * - bank_ring_ptap_cut
     - the bank's p+ ring without its right side
     - make check-layout
     - the same
   * - bank_ring_ntap_cut
     - the bank's n+ ring without its right side
     - make check-layout
     - the same

The CI figures are those of the fault runs in the same sign-off.
half_tail ran in the CI run of commit d536be5. It raised total_ns at
ss_hot from 9.11 ns to 9.39 ns, because the slower tail lengthens the
falling decision from 4.34 ns to 4.61 ns, while the row keeps 0.89 ns
of slack, so the fault is not caught, and no part of the design is
slowed to catch it. The planted fault runs the timing bench at one
corner after another on one core, 5.3 minutes at ss_hot and 5.7 minutes
at tt. At ff_cold the patched bank's operating point failed gmin and
source stepping under signoff's ngspice settings, and the run was
stopped after 20 minutes without a figure. The fault is therefore
planted at release only, where it fails the release until the tail or
the row changes. The
release catches have not been run by signoff. signoff plants each fault
on one core, so the two catches take 180 bank runs in a row, an estimated six
hours at about 120 s a run on this machine.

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
