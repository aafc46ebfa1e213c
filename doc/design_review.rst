.. ------------------------------------------------------------------
.. design_review.rst    review findings and the tests that cover them
.. ------------------------------------------------------------------

=============
Design review
=============

1. Design
=========

The sflash block feeds one input and one reference to 31 identical
StrongARM comparator units, whose offset spread sets the reference
levels, and compares the number of units that are set with a digital
threshold. Each unit is a StrongARM latch whose outputs drive two matched
inverters, a NOR SR latch and two matched output inverters, one of which
drives hit.

2. Review of the plan
=====================

The design review of the plan found the seven faults below before design
work began. Each row gives the fix taken into the plan and the test or
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The trip point was read at the first sample at 1, which raises
       every offset by half a step. On a 5 mV step a bank with no
       systematic offset read a mean of +2.5 mV and failed the 3 mV row
       in about 15% of seed sets.
     - high
     - Each trip point and each n_th crossing is taken midway between the
       last 0 and the first sample of the final run of 1s (the architecture, section 10.1).
     - pytest of sugra.analysis.ramp on banks of known offset of either
       sign, bias under 0.1 mV (not built yet)
   * - 2
     - With a window of ±75 mV, units at a sigma of 20 to 25 mV, which
       the row allows, and units shifted by latch_stub did not trip. The
       run was then void and caught nothing, and units below the window
       were clipped without notice.
     - high
     - The window is ±130 mV, stepped by at most 8 mV within 60 mV of
       vref and 16 mV beyond. A unit outside the window is censored and
       counted in censored_units, and the run is never void
       (the architecture, section 10.1).
     - pytest with units beyond both ends, and the latch_stub fault in
       signoff (not built yet)
   * - 3
     - The power row runs without mismatch, where all units trip at one
       sample. The fit had no gradient, the post script stopped and
       power_uw was missing at every corner.
     - high
     - In that case the post script prints power_uw, sigma_mv and
       mean_offset_mv and leaves out the fitted figures with a note
       (the architecture, section 10.1).
     - pytest of the case without mismatch, and the nominal runs of the
       power row in signoff (not built yet)
   * - 4
     - total_ns held the decision and the logic only. Setup, clock
       uncertainty, the bank's clock buffer (0.4 to 0.8 ns at
       ss_100C_1v60) and the routed hit load were left out, so half_tail
       could not be caught. A single 1 mV overdrive misses late
       decisions, a unit with more than 1 mV of systematic offset gives
       no edge, and the SR latch starts in an unknown state.
     - high
     - After a preset cycle, the decision is timed from the bank's clk
       pin to the latest hit with the routed load, at overdrives above
       the latest unit's own trip point, and extended by tau to a few
       late decisions in a million. total_ns is 10 ns less the worst
       OpenSTA setup slack with that input delay (the architecture, sections 9 and 10.3).
     - timing bench at three corners, pytest of sugra.analysis.timing and
       the transistor-level run of one logic path (not built yet)
   * - 5
     - .noise with clk high has no linear operating point, and a trnoise
       source sized by its rms gives back the injected rms, so the row
       measured its own stimulus.
     - high
     - .noise runs at the operating point of the integration phase, with
       the latch outputs at vdd, and is integrated over 1 / (2 t_int).
       The trnoise source is sized by density, so the probit fit measures
       the real sampling bandwidth, and the two figures must agree within
       30% (the architecture, section 10.2).
     - unit_noise at three corners and pytest of sugra.analysis.noise
       with a known density (not built yet)
   * - 6
     - The 270 bank_ramp runs, 90 for the rows and 180 for two spec
       faults, take about 45 s each. They fill the 8-core budget and take
       about 2.5 hours on 2 cores against a 60-minute CI.
     - high
     - Each CI stage has a budget, and the first extracted run is timed
       and entered. The cost is cut in a fixed order (short form, looser
       tolerance, capacitance-only extraction), each step only while the
       figures hold their tolerance. ngbehavior hsa was dropped, and the
       2-core case is settled at a review without easing any limit
       (the architecture, section 14).
     - stage times printed by .ci/run and the timed first extracted run
       (not built yet)
   * - 7
     - Release 0.2 relies on a common-mode range that 0.1 never measures.
       The 217 input gates load the floating column with about 0.65 pF
       and kick it by 64 to 250 mV at each evaluate edge, and a 231-unit
       run costs about 3 minutes of loading and 5 s per cycle.
     - medium
     - cm_range measures the unit for vref from 0.5 V to 1.4 V at every
       corner in release 0.1. The column reaches the units through a
       buffer or switch, a kickback bench on a floating column is added,
       and the 0.2 simulation budget is settled at the 0.2 review before
       design (the architecture, sections 10.4 and 15).
     - cm_range at three corners (not built yet), and the release 0.2
       review

3. Second review
================

A second review of the plan raised four further cases, which are listed
below. Case 1 and the decision direction of case 2 were simulated with
benches/unit_memory.sp on the schematic unit at tt without mismatch, with
vdd at 1.8 V, clk at 100 MHz (evaluate while high), vref at 0.9 V and
20 fF on hit. The rules of the other cases are written down and wait for
their benches.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 22 14 12

   * - No.
     - Failing case
     - Shortest run and result
     - Fix
     - Covered by
     - Status
   * - 1
     - In the plan's unit the StrongARM outputs drive the NAND SR latch
       directly. The NAND's input capacitance depends on the stored bit,
       so the trip point moves towards the previous decision. bank_ramp
       only steps vin upwards and takes every trip point after a 0.
     - benches/unit_memory.sp. The plan's unit kept a memory in favour
       of the previous decision with either order of the NAND's nfet
       stack, and the redesigned unit none beyond one bisection step
       (section 3.1).
     - Matched inverters between the StrongARM outputs and a NOR SR
       latch. bank_ramp takes trip points from both previous states, and
       mean_offset is judged on the worse.
     - the rows unit_memory and unit_offset of signoff/sflash.toml, on
       the extracted unit at three corners (section 3.3), and bank_ramp
       with both previous states (not built yet)
     - fixed in the unit, bank_ramp rule not built yet
   * - 2
     - The timing bench times only 0-to-1 decisions. A rising hit may
       switch before the latch resolves, so the 1 mV and 0.1 mV times
       agree and tau reads near zero.
     - benches/unit_memory.sp. At tt the rising hit did not come early,
       both directions gave the same tau, and the falling decision was
       the slower (section 3.2).
     - The timing bench also presets at vref + 50 mV with inputs 1 mV
       and 0.1 mV below the trip point, times the last hit edge, and
       uses the slower direction's time and tau.
     - timing bench (not built yet)
     - not built yet, rule written down
   * - 3
     - power_uw comes from the ramp without mismatch, in which each hit
       changes once per run. The power of switching the SR latches, the
       output inverters and the routed hit load is left out.
     - none yet
     - power_uw is taken over cycles in which vin alternates between
       50 mV above and 50 mV below vref, with the routed load on every
       hit.
     - power run of bank_ramp (not built yet)
     - not built yet, rule written down
   * - 4
     - cm_range accepts a unit decision time of up to 1.5 ns, while the
       timing budget gives the unit 1.0 ns with the late-decision bound
       included. The other 0.5 ns belongs to the bank's clock buffer and
       trunk (the architecture, section 9).
     - benches/unit_memory.sp at 1 µV resolution. At tt the slower
       decision's 1 mV time plus tau ln(10^6) is 1.23 ns (section 3.2).
       The unit exceeds its 1.0 ns at tt, and a 1.5 ns limit would pass
       it.
     - cm_range holds the unit's decision time, late-decision bound
       included, to 1.0 ns, or times it from the bank's clk pin against
       1.5 ns.
     - cm_range at three corners (benches/cm_range.sp, section 3.4)
     - still open: the rule is built into cm_range, and the unit misses
       its 1.0 ns at every corner

3.1 Trip point memory
---------------------

Each trial is a preset cycle at vref - 50 mV (previous hit 0) or
vref + 50 mV (previous hit 1), followed by one cycle at the trial input,
and hit is read at the end of that cycle. The trip point is found by
bisection to 0.05 mV. The memory is the trip point after a 0 less the
trip point after a 1, so a positive memory favours the previous decision.
The plan's unit was simulated with either order of the NAND's nfet stack,
because the plan does not fix it. The table gives the trip points less
vref.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Unit
     - Previous hit 0 (mV)
     - Previous hit 1 (mV)
     - Memory (mV)
   * - Plan's unit, StrongARM output on the nfet next to the latch node
     - +16.72
     - -15.75
     - 32.47
   * - Plan's unit, StrongARM output on the nfet next to vss
     - +2.08
     - -2.08
     - 4.15
   * - Redesigned unit
     - +0.02
     - -0.02
     - 0.05

The redesigned unit's memory equals one bisection step. With the
resolution set to 1 µV the same bench gives 0.8 µV, while the plan's unit
keeps 4.17 mV and 32.48 mV. Under bank_ramp, which takes every trip point
after a 0, the plan's unit would read the first column as a mean offset
from its latch alone, against the 3 mV limit of mean_offset.

3.2 Decision delay
------------------

The delay runs from clk rising through 0.9 V to hit crossing 0.9 V in
the cycle after the preset. The input is 1 mV or 0.1 mV beyond the trip
point found after the same preset. The bench was run with its resolution
set to 1 µV, so that both overdrives are exact, and tau is the
difference of the two delays divided by ln 10. The delays of the
redesigned unit are given below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Decision
     - 1 mV (ps)
     - 0.1 mV (ps)
     - tau (ps)
   * - 0 to 1, hit rising
     - 617.5
     - 708.8
     - 39.6
   * - 1 to 0, hit falling
     - 692.7
     - 782.5
     - 39.0

The hit output crossed 0.9 V once in each timed cycle. The falling
decision passes through both NOR gates of the SR latch and the rising one
through one, which accounts for the slower falling edge.

3.3 Extracted unit
------------------

The rows unit_memory and unit_offset take the trip point of the
extracted unit after a 0 and after a 1 (benches/unit_trip.sp, bisection
to 0.05 mV, no mismatch). The first layout ran the outn track beside a
clk track of the full row width and the outp track beside a short one.
Extraction gave 1.00 fF from clk to outn against 0.61 fF to outp, and
the extracted unit tripped between +12 mV and +18 mV at tt on a rising
ramp of 2 mV steps, while the schematic tripped at +0.1 mV. The outp
and outn tracks now run between two clk tracks of equal length, which
gives 1.16 fF and 1.20 fF. The trip points of the present layout, with
the input pair of W = 0.75 um, from ``signoff run signoff/sflash.toml``
in CI, are given below.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - Previous hit 0 (mV)
     - Previous hit 1 (mV)
     - Memory (mV)
   * - tt
     - -0.81
     - -0.81
     - 0
   * - ss_hot
     - -0.85
     - -0.85
     - 0
   * - ff_cold
     - -0.71
     - -0.71
     - 0

3.4 Decision time of the extracted unit
---------------------------------------

benches/cm_range.sp takes the unit's trip point and its decision time in
both directions at vref from 0.5 V to 1.4 V, with 20 fF on hit, and adds
the late-decision bound tau ln(10^6) to the slower direction. The CI run
of ``signoff run signoff/sflash.toml`` on the extracted unit, with the
input pair of W = 0.75 um, gave the times below at vref = 0.9 V.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner
     - t(1 mV), falling (ns)
     - tau, falling (ps)
     - With the bound (ns)
   * - tt
     - 2.27
     - 157
     - 4.44
   * - ss_hot
     - 3.12
     - 258
     - 6.68
   * - ff_cold
     - 1.77
     - 112
     - 3.31

The same bench on the schematic unit with the pair of W = 1 um gave
0.69 ns and 39 ps at tt, so the layout parasitics triple the decision
time. Each of outp and outn carries about 5.6 fF of wiring in the
extraction, about 1.2 fF of it to clk and 0.95 fF between the two. The
unit's share of the timing budget, 1.0 ns with the bound, is out of
reach even for the schematic at ss_hot. There
``signoff sim signoff/sflash.toml cm_range --schematic --corner ss_hot``
gives 1.08 ns at 1 mV and a tau of 71 ps for the falling decision, so
the bound alone is 0.98 ns and the total 2.06 ns. The common-mode range is
therefore empty at every corner, and below vref = 0.8 V no trip point
is found within the evaluation phase. The cm_low and cm_high rows are
printed as stretch rows, and the decision time is judged by the timing
row when the logic is built.

4. Runs
=======

The bench runs on any netlist that holds the sflash_unit subcircuit with
the ports clk, vin, vref, hit, vdd and vss in that order.

.. code-block:: sh

   python3 benches/unit_memory.py NETLIST --run FOLDER

The driver writes the deck with its .include line pointing at NETLIST
into FOLDER and prints the figures. One run takes about 80 s on one core.
The plan's unit is part of the deck and is always simulated on its
schematic devices. The rows of section 3.3 are run by signoff, which
supplies the models and the extracted unit to benches/unit_trip.sp.
