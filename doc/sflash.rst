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
     - common input, driven through the same source resistance as vref,
       at most 50 ohm (section 10)
   * - vref
     - in
     - common reference, 0.9 V, driven through the same source
       resistance as vin, at most 50 ohm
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
started it. Every hit carries 4 fF, the largest hit load of the joined
block sfcomp rounded up (section 9.2).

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
``signoff run signoff/sflash.toml`` on commit aef0d21, with every hit at
4 fF and with vin and vref driven from ideal sources. The rows with
samples hold the mean over 30 banks at each corner.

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
     - -0.03
     - -0.01
     - -0.03
     - met
   * - decision_time (ns)
     - 10
     - 5.20
     - 9.02
     - 3.52
     - met
   * - power (µW)
     - 600
     - 450.9
     - 367.5
     - 519.8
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

The power row is met at every corner, with 80.2 µW to spare at
ff_cold. The unit draws 83.34 fC per cycle at ff_cold from vdd and clk
together (section 6), which makes 503.8 µW for 31 units at 1.95 V and
100 MHz, so the clock trunk and buffer take the remaining 16.0 µW.
Against the 15 fF that every hit carried in the CI run of commit
1b07c0f (506.6, 411.6 and 585.0 µW), the joined block's load saves
55.7, 44.1 and 65.2 µW at tt, ss_hot and ff_cold, 5.9 µW per fF at
ff_cold.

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
run of commit aef0d21 gave 476.0 µW against 450.9 µW, a ratio of 0.95.

6. Unit rows
============

The unit's own rows are measured on the extracted unit alone. The
table gives the figures of the same runs, and the unit's datasheet,
"Stochastic flash unit", gives its design and the study behind its
sizes. The noise bench's short form takes 300 trnoise decisions a
level. Its standard error is 4.15% of noise_mv at every corner
(noise_precision, at most 5%), and noise_agreement reads 1.09, 1.08
and 1.03. trnoise does not repeat from run to run, so the noise figures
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
     - 0.63
     - 0.69
     - 0.56
     - met
   * - unit_decision (ns)
     - 3.5
     - 1.91
     - 3.22
     - 1.25
     - met
   * - unit_charge (fC)
     - 90
     - 78.49
     - 71.21
     - 83.34
     - met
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
mismatch. Every hit carries its own load in the extracted sfcomp, the
wire beyond the bank's own hit wiring and the Liberty capacitance of
its logic pin at the corner (at most 3.64 fF, section 9.2). A preset cycle at vref - 50 mV sets every SR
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
gives the figures of the run of commit aef0d21.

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
     - 1473.7 / 1640.7
     - 2187.2 / 2491.2
     - 1109.8 / 1212.2
   * - falling, 1 mV / 0.1 mV (ps)
     - 1556.8 / 1722.3
     - 2317.2 / 2619.3
     - 1172.6 / 1273.5
   * - tau, rising / falling (ps)
     - 72.5 / 71.9
     - 132.0 / 131.2
     - 44.5 / 43.8
   * - bound, rising / falling (ns)
     - 2.476 / 2.550
     - 4.011 / 4.130
     - 1.724 / 1.778
   * - clock buffer (ps)
     - 495
     - 636
     - 431
   * - logic, hit pin to out register (ns)
     - 2.354
     - 4.341
     - 1.481
   * - setup slack (ns)
     - 4.795
     - 0.985
     - 6.484
   * - total_ns
     - 5.205
     - 9.015
     - 3.517

The latest hits are those of the two end units, unit 0 rising and
unit 30 falling, whose trip points lie about 0.9 mV from the row's
middle in opposite senses. With 15 fF on every hit the rising hit of
the 0.42 um output pfet was the slower at tt and ff_cold. With the
joined block's loads of under 4 fF the falling decision is the slower
at every corner, by 54 to 119 ps.

At ss_hot the decision takes 4.130 ns against the 4.0 ns that the
plan gives the clock buffer and the unit together. The buffer takes
0.64 ns against its 0.5 ns, and the end unit about 3.49 ns against its
3.5 ns. The logic's SDC holds hit at 4.2 ns, the decision rounded up to
the next 0.1 ns, and the 10 ns row is met with 0.98 ns of slack.
``make logic`` routes the block with that delay.

The own row hit_margin holds the logic's SDC delay on hit (4.2 ns) no
earlier than the decision at every corner, so the logic stays signed
off with a hit as late as the bank's. It reads 1.650, 0.070 and
2.422 ns at tt, ss_hot and ff_cold. Two approximations remain in
total_ns. OpenSTA drives hit through buf_2 with a slew of about 46 ps,
while the unit's own hit edge is slower. Into 20 fF it took about
240 ps at ss_hot, which made total_ns read about 0.07 ns low there. The
edge into the joined loads was not measured. The hit delay also counts
from the mean clock arrival at the logic's registers, so total_ns holds
the strip's own clock latency of about 0.8 ns at ss_hot (its clock
enters at the left end) as well, which makes it read high. In sfcomp
the bank and the strip share one clk pin, and the met4 wire between the
bank's clock pin and the strip's (about 208 um, 32 ohm, with 47 fF on
the whole clk net) adds about 1 ps by an Elmore estimate, which the
bench leaves out.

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
     - unit_decision, 3.51 ns at ss_hot
     - hit_margin, -0.21 ns at ss_hot
   * - bank_ring_ptap_cut
     - the bank's p+ ring without its right side
     - make check-layout
     - the same
   * - bank_ring_ntap_cut
     - the bank's n+ ring without its right side
     - make check-layout
     - the same

The CI figures are those of the fault runs of ``signoff run
signoff/sflash.toml`` on commit aef0d21, with 4 fF on every hit. The
half_tail fault slows the integration phase of every unit. The
specification's timing row, decision_time, does not fail under it, and
no part of the design is slowed to catch it. The table gives the
figures of the patched unit and bank against the product. The unit
figures are those of the same run. The bank figures at ss_hot are those
of ``signoff sim signoff/sflash.toml timing --corner ss_hot`` on a copy
of that tree with the patch applied, because ``make release`` has not
been run, and those at tt and ff_cold come from the same command on
commit 1b07c0f, with 15 fF on every hit.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, product / half_tail
     - tt
     - ss_hot
     - ff_cold
   * - unit_decision (ns, at most 3.5)
     - 1.91 / 2.11
     - 3.22 / 3.51
     - 1.25 / 1.40
   * - bank decision (ns)
     - 2.661 / 2.858 (15 fF)
     - 4.130 / 4.407
     - 1.863 / 2.008 (15 fF)
   * - hit_margin (ns, at least 0)
     - 1.639 / 1.442 (15 fF)
     - 0.070 / -0.207
     - 2.437 / 2.293 (15 fF)
   * - decision_time, total_ns (ns, at most 10)
     - 5.242 / 5.439 (15 fF)
     - 9.015 / 9.293
     - 3.563 / 3.707 (15 fF)

In CI the fault is caught on unit_decision at ss_hot, which holds the
unit to its 3.5 ns share. With 15 fF on hit the patched unit read
3.62 ns there, and with the joined block's 4 fF it reads 3.507 ns, so
the catch now stands only 7 ps past the limit. A change that speeds the
unit by more than that would lose the CI catch, and the release catch
on hit_margin would then be the only one. The catch takes about 55 s on
one core (patch and build, then the unit at three corners at vref
0.9 V alone). At release half_tail_bank fails hit_margin at ss_hot,
because the bank's decision moves 0.21 ns past the SDC's 4.2 ns.
decision_time reads 9.29 ns at ss_hot with the fault, under its 10 ns,
so the fault is a miss of the specification's own timing row, and that
row catches no fault of the tail.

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

9. Digitally-controlled comparator
==================================

sfcomp is the digitally-controlled comparator of Section 3.2 of "A
Delta-Sigma ADC with Stochastic Quantization" as release 0.1 delivers
it: the bank and the routed ones count and compare (sflash_logic) in
one layout. The logic is a strip as wide as the bank and ten rows tall,
placed 2.0 um above the bank's upper edge. Each hit pin of the strip
lies on its lower edge on the met2 track nearest the bank's met3 hit
pin of the same unit, so each hit is a met2 drop of 2.4 um with one
jog of at most 0.22 um and a via2 onto the bank's pin. One clk pin
below the bank feeds the bank's clock buffer and runs on met4 round
the bank's left side to the strip's clk pin. The strip's VSS straps
drop on met4 to the bank's p+ ring, so the two blocks share one vss,
while the bank and the logic keep their own supplies (vdd_bank and
vdd_logic). sfcomp measures 343.1 um by 62.5 um (21,448 um2) and is
clean in DRC, LVS with sizes and extraction in ``signoff run
signoff/sflash.toml``. Its schematic (xschem/sfcomp.sch) holds the bank
and the logic, whose subcircuit is written from the routed database
with its supply pins by sugra.sflash.logic_netlist.

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 16 64

   * - Port
     - Direction
     - Meaning
   * - clk
     - in
     - 100 MHz clock
   * - vin
     - in
     - common input, driven through the same source resistance as vref,
       at most 50 ohm (section 10)
   * - vref
     - in
     - common reference, 0.9 V, driven through the same source
       resistance as vin, at most 50 ohm
   * - nth[4:0]
     - in
     - threshold n_th, static while the bank runs
   * - count[4:0]
     - out
     - n_H, registered
   * - out
     - out
     - n_H at least n_th, registered
   * - vdd_bank, vdd_logic, vss
     - supply
     - 1.8 V nominal

9.1 Floorplan
-------------

Every fF on a hit costs the bank 6.0 µW at ff_cold, because each hit
toggles with its unit. The strip was chosen over a square block above
the bank's centre, which needs hit wires of 74 um on average. Both
were routed by ORFS from the same RTL and SDC and timed by OpenSTA at
ss_100C_1v60 with the kit's maximum extraction rules. The square's hit
load adds to its routed net a wire from the bank's pin to its own,
estimated from the Manhattan length at 0.215 fF/um (met3 in the sky130hd
platform's layer table). The strip's loads are those of the extracted
sfcomp, drop included. The bank's power follows from 585.0 µW at 15 fF
and 6.0 µW per fF.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Strip, 10 rows
     - Strip, 7 rows
     - Square
   * - die (µm)
     - 340.2 x 32.64
     - 340.2 x 24.48
     - 63.7 x 63.7
   * - hit to out register at ss (ns)
     - 4.417
     - 4.718
     - 4.349
   * - setup slack at ss (ns)
     - 0.719
     - 0.413
     - 0.946
   * - largest hit load (fF)
     - 3.56
     - 2.72
     - 49.2
   * - mean hit load (fF)
     - 3.29
     - 2.33
     - 18.9
   * - bank power at ff_cold, largest load (µW)
     - 516.4
     - 511.3
     - 790.0

The strip of seven rows and the square were routed with hit at 4.3 ns,
the strip of ten rows first with 4.3 ns and then, as built, with
4.2 ns. The seven-row figures hold the routed net inside the logic
only, without the drop of about 0.5 fF. Six, eight and nine rows gave
4.870, 4.671 and 4.519 ns, so ten rows is the first strip inside the
4.5 ns that the logic's budget allows. ORFS first placed the buffer of
hit[30] 100 to 250 um from its pin, and every hit buffer is now set
under its pin after global placement and held there.

9.2 Hit load
------------

``make hit-load`` reads the extracted sfcomp (sugra.analysis.hitload).
A hit's load is its joined net less the bank's own hit wiring, which
the bank's extraction already holds, plus the tt Liberty capacitance of
the logic pin on it (buf_2, 1.727 fF). On commit aef0d21 the largest
load is 3.564 fF on hit[8] (1.837 fF of wire) and the mean 3.293 fF,
so every unit and bank bench now loads hit with 4 fF, the largest
rounded up (signoff/hit_load.spice), in place of the 15 fF that stood
for the wiring before the block was joined. The timing bench loads each
hit with its own joined load instead, and the test
test_configured_load_is_the_joined_block_largest holds the configured
value to the extraction on every CI run.

9.3 Whole-block bench
---------------------

The bench sfcomp (sugra.sflash.sfcomp_bench) runs the extracted bank at
transistor level with the routed logic under Icarus through ngspice's
d_cosim. Each hit carries its wire from the joined extraction and the
Liberty capacitance of its logic pin, and the logic reads the hits
through threshold bridges at vdd/2. The logic runs as three copies of
the routed netlist on the same hits, at n_th = 8, 16 and 24, because one
ngspice process takes one Icarus program. The kit's cell models run
without delays, as in the logic's own testbenches.

Without mismatch, at each corner, vin alternates 50 mV about vref so
that every hit toggles in every cycle, and the bench counts the cycles
whose count differs from the number of hits at 1 after the capture edge
and those whose out differs from count against n_th. The bank's power
at vdd_bank over four toggling cycles is compared with bank_ramp's own
power run with the same load on every hit, and OpenSTA gives the
logic's power with the activity that the co-simulation dumps. On a
Monte Carlo sample at tt, vin ramps through the trip points on
bank_ramp's short grid. count is then checked in every cycle, the fit
of Eq. 5 to n_H read from count is compared with the sigma of the
units read one by one, and the input at which out turns to 1 is
compared with Eq. 7 for the fitted sigma and centre, in steps of the
input over which Eq. 5 rises by one count (about 1.2 mV at n_th = 16).
The plan asks for one sample, and signoff takes two at least, so seeds
1 and 2 run.

The table gives the rows of the run of commit aef0d21 and the logic's
power from ``signoff sim signoff/sflash.toml sfcomp`` on the same tree
with the dumped activity.

.. list-table::
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - sfcomp_count (cycles)
     - 0
     - 0
     - 0
     - 0
   * - sfcomp_out (cycles)
     - 0
     - 0
     - 0
     - 0
   * - sfcomp_power (µW)
     - 600
     - 449.3
     - 364.2
     - 514.6
   * - bank_ramp at the same loads (µW)
     -
     - 450.6
     - 366.7
     - 523.1
   * - sfcomp_power_agreement
     - 0.95 to 1.05
     - 0.997
     - 0.993
     - 0.984
   * - logic power, OpenSTA (µW)
     -
     - 495.5
     - 399.3
     - 588.0

On the samples at tt, seeds 1 and 2, count and out were right in every
cycle (sfcomp_count_sample and sfcomp_out_sample), the fit of Eq. 5
read 0.9994 and 0.9997 of the units' own sigma (sfcomp_fit, 0.98 to
1.02), and out turned -1.94 and +0.30 steps from Eq. 7 at n_th = 8,
+3.77 and -1.18 at 16, and +1.74 and -2.26 at 24 (limits ±10 steps).
A model of 2,000 banks drawn from the unit's sigma put the spread of
those errors at 2.0 to 2.5 steps and the worst at 8.5, because a
threshold can fall only on one of the bank's 31 trip points. Note that
the runs without mismatch pass counts of 0 and 31 only, so counts in
between are checked on the samples alone.

A nominal run takes about 250 s on one core, 40 s of it the
co-simulation of six cycles at 50 ps, about 190 s bank_ramp's power run
and the rest OpenSTA. A sample of 27 cycles at 100 ps takes about
107 s. The whole bench costs about 970 core-seconds in CI, against the
10 minutes that the plan's section 14 gives sfcomp. The co-simulation
itself adds nothing measurable to a run of the bank alone and 7 MB of
memory.

10. Kickback
============

The kickback bench (benches/kickback.sp, post script
sugra.analysis.kickback) runs two copies of the extracted bank at vin
equal to vref, with every hit at 4 fF. One takes vin from 0.9 V through
1 kOhm, the other from a floating 0.65 pF, the column load of release
0.2, charged to 0.9 V. After one cycle to settle, the largest departure
of vin from the source over ten cycles is kickback_mv, the figure of the
stretch row, and the floating input's largest departure from its level
before the window and its drift over the ten cycles are printed beside
it. The floating input settles by about 10 mV in the first cycle, once,
and then drifts by under 0.08 mV over the ten cycles. The table gives
the figures of ``signoff sim signoff/sflash.toml kickback`` with the
deck and post script of commit 58a100d, whose post script read the
traces again after its window was corrected to hold the floating level
of the window's start.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - kickback_mv, through 1 kOhm (stretch, at most 10)
     - 142.5
     - 99.3
     - 179.0
   * - floating 0.65 pF, peak (mV)
     - 63.0
     - 59.9
     - 65.5
   * - floating 0.65 pF, drift over ten cycles (mV)
     - 0.04
     - 0.07
     - 0.02

The stretch row is missed by more than ten times at every corner. The
largest kick follows the falling clk edge by 0.4 to 1.1 ns, when the
precharge devices pull the input pair's drains back to vdd and the
pair's gate-drain overlap carries that step onto vin; the rising edge
kicks the other way by about 74 mV at tt. A rough estimate of 31 pairs
of 2.5 um at about 0.3 fF/um of overlap, swinging 1.8 V, puts some
42 fC on vin at each falling edge, 56 mV on the 0.65 pF and the bank's
own input, against the 63 mV simulated. Through 1 kOhm the same charge
lands first on the bank's input alone. The kickback moves every trip
point of the bank with the resistance of its sources. Equal resistances
on vin and vref cancel most of it, and the rest remains because the
clock trunk couples more charge into vref than into vin. The offset
rows hold with vin and vref driven through equal source resistances of
at most 50 ohm. With 50 ohm on one input and the other driven ideally,
mean_offset fails at tt and ff_cold, and at ss_hot as well when the
resistance is on vin. Through 1 kOhm on both inputs the trip points
move upward and mean_offset fails at every corner. The figures bear on
release 0.2, whose column feeds seven banks (section 15.3 of the plan),
and are left as the stretch row's record; no design change was made for
them.
