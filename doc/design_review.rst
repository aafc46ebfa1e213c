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
inverters, a NOR SR latch and an output inverter that drives hit.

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
       sign, bias under 0.1 mV (tests/test_ramp.py)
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
     - tests/test_ramp.py with units beyond both ends; the latch_stub
       fault, caught on unit_offset in CI and on mean_offset by
       ``make release``
   * - 3
     - The power row runs without mismatch, where all units trip at one
       sample. The fit had no gradient, the post script stopped and
       power_uw was missing at every corner.
     - high
     - In that case the post script prints power_uw, sigma_mv and
       mean_offset_mv and leaves out the fitted figures with a note
       (the architecture, section 10.1).
     - tests/test_ramp.py on the case without mismatch, and the nominal
       runs of bank_ramp in signoff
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
     - unit_noise at three corners and tests/test_noise.py with a known
       density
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
     - stage times printed by .ci/run, and the timed runs of section 5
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
     - cm_range at three corners, and the release 0.2 review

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
       latch. The plan first had bank_ramp take trip points from both
       previous states. After the third review (section 4, finding 9)
       the samples ramp upwards only and the memory is judged by
       unit_memory.
     - the rows unit_memory and unit_offset of signoff/sflash.toml, on
       the extracted unit at three corners (section 3.3)
     - fixed in the unit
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
     - the nominal runs of bank_ramp (section 5, case 6)
     - built, the power row misses (section 5.3)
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
     - still open: the rule is built into cm_range. The third review
       raised the unit's share to 3.5 ns (section 4, finding 8), and
       the unit misses it at ss_hot (section 3.4)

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
gives 1.16 fF and 1.20 fF.

The bench now takes both trip points on one unit, a preset to 0, a
trial, a preset to 1 and a second trial in each transient, because under
mismatch a second instance would be a different unit. The bracket is
±100 mV, so that the same bench gives the offset of a Monte Carlo sample
to the row unit_sigma, and hit carries 15 fF. The trip points of the
present layout, with the input pair of W = 0.75 um, from
``signoff run signoff/sflash.toml`` in the CI run of commit ba10bf1, are given below.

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
both directions at vref from 0.5 V to 1.4 V, with 15 fF on hit, and adds
the late-decision bound tau ln(10^6) to the slower direction. The run of
``signoff run signoff/sflash.toml`` in the CI run of commit ba10bf1, with the input
pair of W = 0.75 um, gave the times below at vref = 0.9 V.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner
     - t(1 mV), falling (ns)
     - tau, falling (ps)
     - With the bound (ns)
   * - tt
     - 2.24
     - 157
     - 4.41
   * - ss_hot
     - 3.08
     - 258
     - 6.64
   * - ff_cold
     - 1.75
     - 112
     - 3.29

With 20 fF on hit the first CI run gave 4.44, 6.68 and 3.31 ns. The same
bench on the schematic unit with the pair of W = 1 um gave 0.69 ns and
39 ps at tt, so the layout parasitics triple the decision time. Each of
outp and outn carries about 5.6 fF of wiring in the extraction, about
1.2 fF of it to clk and 0.95 fF between the two. There
``signoff sim signoff/sflash.toml cm_range --schematic --corner ss_hot``
gave 1.08 ns at 1 mV and a tau of 71 ps for the falling decision, 2.06 ns
with the bound. The unit's share is now 3.5 ns (section 4, finding 8).
The extracted unit meets it at ff_cold only, where the common-mode range
is 0.9 V to 1.4 V. At tt and ss_hot the range is empty, and below
vref = 0.8 V no trip point is found within the evaluation phase at any
corner. unit_decision, cm_low and cm_high are binding rows, pending
until the unit is redrawn.

4. Third review
===============

The plan was changed after the first drawn unit, the first pricing of
the ramp on the extracted bank and the first routed logic, and one
reviewer hunted for faults in the change. The findings are listed
below with the fix taken into the plan and the test or run that now
covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 26 24 16

   * - No.
     - Failing case
     - Fix
     - Covered by
     - Status
   * - 8
     - The unit's decision and charge rows could not both be met. The
       study's fast point drew 647 µW for 31 units at ff_cold on its
       own, the slow point missed the 3.0 ns share, and the benches
       used 10 fF and 20 fF of hit load.
     - One hit load of 15 fF in every unit and bank bench, unit_charge
       counting vdd and clk with that load against 90 fC, and the
       unit's share raised to 3.5 ns out of the margin.
     - unit_decision and unit_charge at every corner, and the trade
       study of the redrawn unit
     - 15 fF in unit_trip, cm_range, unit_noise and bank_ramp;
       unit_decision binding and pending; unit_charge bench not
       written yet
   * - 9
     - A falling ramp on a grid shifted by half a step gave every unit a
       memory of exactly half a step, 4 mV against a 1 mV row.
     - Samples ramp upwards only, memory is judged by unit_memory by
       bisection, the nominal run ramps back down on the same grid, and
       each hit is paired with the vin applied before its edge.
     - unit_memory at every corner; tests/test_ramp_bench.py on two real
       runs of the extracted bank and on a record read one cycle late
     - built
   * - 10
     - half_tail would not fail the timing row, whose slack at ss_hot
       is larger than the delay a halved tail adds.
     - The tail at its knee, the one-finger tail a point of the trade
       study, and a miss kept in the pending list with both figures.
     - half_tail on unit_decision in CI, half_tail_bank on hit_margin
       at release (section 7, finding 23)
     - built; decision_time itself does not fail under the fault
   * - 11
     - The CI budget left out timing, kickback and half_tail, rounded
       no waves, and a time step of 50 ps would double the bank's cost.
     - Budget in core-seconds and waves, and the time step settled by a
       convergence run before the budget is trusted.
     - CI stage times printed by .ci/run; the convergence run of
       section 5.2
     - built
   * - 12
     - The bank faults ran on no landing, the CI catch of latch_stub
       does not pass through the ramp's censoring, and unit_offset and
       unit_memory could not stand in the pending list.
     - The bank catches run under ``make release``, censoring keeps its
       own tests, and the two met rows stay off the pending list.
     - ``make release``; tests/test_ramp.py on censored units
     - built; the bank catches have not been run yet

4.1 Review of the bench changes
-------------------------------

The bank_ramp and unit benches depart from the plan in five places: the
samples step 100 ps and the nominal runs 50 ps, unit_trip steps at most
50 ps, the .noise deck of unit_noise runs on the sparse solver, the fit
of Eq. 5 is the likelihood of section 5.1, and the own row
power_agreement compares power_uw with its estimate. One reviewer, given
the requirements and these changes only, hunted for faults that it
could show with a failing case. Its findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - fit_recovery cannot fail. The 90 sample runs read
       fit_sigma_error_pct between -0.08% and +0.07%, and 30 synthetic
       banks each of uniform, bimodal, Laplace and skewed spreads read
       -0.03% to -0.08%, all inside ±6%. The likelihood fit matches the
       variance of the n_H histogram, which is the bank's own. A product
       of binomials at each vin, the plan's wording, gave -2.6% and
       -3.9% for the uniform and bimodal banks, also inside.
     - high
     - Not fixed. The row's figure must come from a fit that weighs the
       curve, which section 10.1 of the plan rules out, so the plan
       must change first. Least squares read on the grid gave +2.25% on
       Gaussian banks and +9.6% and +15.4% on uniform and bimodal ones.
     - test_fit_recovery_sees_a_spread_that_is_not_gaussian, a listed
       miss on 30 uniform and 30 bimodal banks
   * - 14
     - power_uw was taken whatever the hits did. With the power cycles'
       levels shifted by +55.6 mV, as a unit at -56.4 mV (latch_stub)
       sees them, every hit stayed at 1 and the run read 415.5 µW, a
       ratio of 0.73 that passed power_agreement.
     - low
     - The deck also reads every power cycle's decisions, the driver
       prints power_units_toggling, and power_uw is left out unless all
       31 hits follow vin in every power cycle.
     - test_power_cycles_count_the_hits_that_toggle, and the real
       nominal run in tests/cases
   * - 15
     - A band of 0.7 to 1.4 on power_agreement passed the clock trunk's
       term, the largest at 134.2 µW, dropped from the estimate (1.38),
       doubled (0.85) or missing from the simulated power (0.82).
     - medium
     - The band is 0.9 to 1.2. The three corners read 1.05 to 1.06.
     - the power_agreement row at tt
   * - 16
     - benches/bank_step.py runs plain ngspice, while signoff's runs
       start from its own set-up with ngbehavior=hsa, so the study's
       mismatch seed 1 is not sign-off sample 1 (the same unit_trip
       deck gave 7.84 mV and 9.50 mV).
     - low
     - Said in section 5.2. The study needs some fixed mismatch sample,
       not a particular one, and its nominal runs match signoff's.
     - section 5.2

The reviewer found nothing in four further probes. All 93 unit_trip
runs at 50 ps kept their trip points within one halving (0.049 mV) of
the 10 ps runs, and unit_sigma within 0.012 mV. The latch_stub offsets
read -56.37, -60.28 and -50.56 mV. .option sparse applies to the .noise
analysis and leaves the trip point unchanged. A bank with one or two
censored units fails offset_sigma. On the unit deck as a stand-in for
the bank, the step from 50 ps to 100 ps moved single trip points by up
to 0.15 mV at tt, 0.10 mV at ss_hot and 0.20 mV at ff_cold, the last at
the 0.2 mV bound, and the sigma by at most 0.015 mV.

5. Repairs to the ramp bench
============================

A run of the ramp deck on the extracted bank and records fed to
sugra.analysis.ramp from outside the project found the cases below.
Each was first written as a test that failed, and each test now passes.

.. list-table::
   :header-rows: 1
   :widths: 4 32 34 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The deck read vin at the same instant as hit, after vin had moved
       to the next step, so a real run failed with "vin does not rise
       at every up sample".
     - vin is read 0.1 ns before the edge that starts the evaluation,
       and the driver refuses a line whose vin is not the planned vin
       of its own cycle.
     - test_vin_read_one_cycle_late_fails, and the two real runs in
       tests/cases (bank_ramp_runs.txt names them)
   * - 2
     - A unit that never trips read memory_mv_worst = 14.0, because it
       was placed at +130 mV rising and +116 mV falling.
     - A censored unit sits at the rising ramp's end in both directions
       and stays out of the memory. A unit tripping in the top step is
       no longer taken as censored on the falling ramp.
     - test_unit_that_never_trips_has_no_memory,
       test_unit_tripping_in_the_top_step
   * - 3
     - An inverted record failed only by accident, on a deviation of
       2.8e-17 V and a fit started outside its bounds.
     - A record in which hit falls on more than half of the units is
       refused as inverted, and a spread below 1 µV reads as 0. Trip
       points that differ are at least half a step (0.5 mV) apart.
     - test_inverted_record_is_refused, test_inverted_units_against_half_the_bank,
       test_spread_floor (0.98 and 1.02 times the floor)
   * - 4
     - The least-squares fit of Eq. 5 read low on the short form.
     - A likelihood fit of the increments of n_H over the bins between
       samples, scaled from N to N - 1 and read on the same grid by the
       midpoint rule (section 5.1).
     - test_fit_is_unbiased_on_its_grid, five cases on either grid
   * - 5
     - ngspice used its sparse solver.
     - ``options = "klu"`` in the [spice] table of both configurations.
     - section 5.2
   * - 6
     - Every sample ran the falling ramp and the power cycles, about 62
       cycles, and the hit loads were 10 fF and 20 fF.
     - A sample ramps up only (26 cycles). The nominal run ramps up and
       down and adds ten cycles in which every hit toggles. Every unit
       and bank bench loads hit with 15 fF.
     - test_sample_runs_ramp_up_only,
       test_nominal_run_retraces_and_then_toggles_every_hit
   * - 7
     - The time step of the ramp was not settled.
     - The convergence run of section 5.2.
     - benches/bank_step.py
   * - 8
     - unit_decision, cm_low and cm_high were stretch rows.
     - Binding rows with the unit's 3.5 ns share.
     - signoff/sflash.toml, pending with their figures
   * - 9
     - There was no unit_sigma row, and the two bank faults were not
       planted.
     - The row unit_sigma (30 samples, 10 to 25 mV) and the faults
       wide_input_pair and latch_stub, each caught in CI on the unit and
       at release on the bank.
     - signoff/sflash.toml, tests/test_faults.py

5.1 Fit of Eq. 5
----------------

n_H rises by the number of units that trip within each step, so its
increments are multinomial over the bins between samples, for a normal
of unknown centre and sigma. The likelihood's sigma divides by N, so it
is scaled by sqrt(N / (N - 1)) to compare with the sample deviation of
the trip points. The trip points carry the quantisation of the midpoint
rule, about step^2 / 12 in variance, so fit_sigma_mv is the fitted
normal read on the same grid by the same rule. fit_normal_sigma_mv is
the normal's own sigma, which threshold_error_sigma uses. The mean
fit_sigma_error_pct over 30 synthetic banks of 31 ideal units is given
below for the least-squares fit and the likelihood fit.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Case
     - Short, least squares (%)
     - Short, likelihood (%)
     - 1 mV, least squares (%)
     - 1 mV, likelihood (%)
     - Seeds
   * - sigma 15 mV
     - -2.82
     - -0.03
     - -2.43
     - 0.00
     - 0 to 29
   * - sigma 10 mV
     - -2.36
     - -0.11
     - +1.09
     - 0.00
     - 100 to 129
   * - sigma 25 mV
     - +0.40
     - +0.09
     - +0.46
     - 0.00
     - 200 to 229
   * - sigma 15 mV, centre +4 mV
     - -1.68
     - -0.02
     - -0.29
     - 0.00
     - 300 to 329
   * - sigma 15 mV, centre -3 mV
     - -3.09
     - -0.03
     - -1.90
     - 0.00
     - 400 to 429

The least-squares fit scattered by 5 to 8% from bank to bank, with
single banks down to -20%. The likelihood fit scatters by 0.2% at most
on ideal units. Note that on a bank whose units each change once, the
increments of n_H are the histogram of the binned trip points, so the
fit then differs from the units' own sigma only through the normal
shape, and that difference is small for any spread. Finding 13 showed
it: uniform, bimodal, Laplace and skewed banks all read within 0.1%.
The row fit_recovery therefore does not test that the units' spread is
Gaussian. It shows that the likelihood fit of Eq. 5 reads the bank's
own spread back from n_H on the ramp's grid, and it fails on units that
toggle, which move fit_sigma_mv by about 5% each. On the bank ramp, n_H
is counted from the same hits that give the units' offsets, so a unit
that is lost between its hit and the count cannot show there. The
joined block adds an own row on one sample (the architecture, section
10.1), in which n_H is read from the logic's registered count and the
units one by one from their hits, so that a count, a wire or a register
that loses a unit moves the fit and not the units.

5.2 Solver and time step
------------------------

The nominal ramp at tt on the extracted bank ran with KLU and with
ngspice's sparse solver, three runs at once on the 8-core machine. The
two gave the same decision at every one of the 51 samples, hit levels
within 0.2 nV, and 603.836 µW both. KLU took 237.8 s and the sparse
solver 274.3 s for the whole run.

The time step was settled by benches/bank_step.py on the extracted
bank. The trip points of eight units (0, 1, 7, 14, 15, 16, 23 and 30)
at tt, for one fixed mismatch sample of plain ngspice (seed 1, which is
not sign-off sample 1), were found by bisection to 0.03 mV, each trial
after a preset decision of 0, and the nominal run gave the power. The
figures are given below against the 50 ps run.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Step
     - Worst trip point change (mV)
     - power_uw at tt
     - Power change
   * - 50 ps
     - 0
     - 597.436
     - 0
   * - 100 ps
     - 0.06
     - 603.836
     - +1.07%
   * - 200 ps
     - 0.25
     - 617.335
     - +3.33%

At 100 ps the trip points hold 0.2 mV but the power misses 1% by a
small amount, and 200 ps misses both. The sample runs, which give the
trip points and the fit, therefore step 100 ps, and the nominal runs,
which alone give power_uw, step 50 ps. The same bisection at ff_cold, where the edges are fastest,
held 0.09 mV between 100 ps and 50 ps.

5.3 Bank figures
----------------

The CI run of commit ba10bf1 (``signoff run signoff/sflash.toml``) gave the
figures below for the extracted bank. The rows with samples hold the
mean over 30 banks at each corner.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - sigma_mv, mean of 30 (10 to 25)
     - 15.41
     - 17.71
     - 14.08
   * - mean_offset_mv, mean of 30 (-3 to 3)
     - -0.59
     - -0.47
     - -0.64
   * - fit_sigma_error_pct, mean of 30 (-6 to 6)
     - -0.03
     - 0.00
     - -0.05
   * - threshold_error_sigma, mean of 30 (0.2, stretch)
     - 0.43
     - 0.40
     - 0.45
   * - power_uw (600)
     - 597.4
     - 476.2
     - 702.5

The bank meets its offset, mean and fit rows and misses the power row at
ff_cold, where every hit toggling into 15 fF and the clock draw 702.5 µW
against 600 µW. At tt the figure is 0.4% under the limit, and the same
run at 100 ps read 603.8 µW. The estimate of sugra.analysis.power from
the extracted node capacitances (C V^2 f with the kit's zero-bias device
constants) is 568.5 µW at tt, 0.95 of the simulated figure, of which the
clock trunk and buffer take 138.7 µW, the hit loads 75.3 µW and the
units the rest.

5.4 CI time
-----------

The bank_ramp runs on the extracted bank were timed in the CI run of
commit ba10bf1. A sample run of 26 cycles at 100 ps took 132 s to 146 s
on one core with eight runs at once, and a nominal run of 61 cycles at
50 ps took 389 s to 411 s. The same run of .ci/run, on a fresh clone
with an empty HOME, printed the stage times below.

.. list-table::
   :header-rows: 1
   :widths: 50 20

   * - Stage
     - Time (s)
   * - install
     - 8
   * - pytest (455 tests)
     - 160
   * - check-layout
     - 4
   * - signoff primitives
     - 38
   * - signoff sflash, drc, lvs and pex
     - 49
   * - signoff sflash, spec
     - 1986
   * - signoff sflash, faults
     - 414
   * - make test, whole
     - 2676

The whole run took 44.7 minutes. The cost was cut in three places, each
with the figures of section 5.2 or 4.1 held. KLU took 13% off a nominal
bank run. The samples ramp up only, 26 cycles against 61. unit_trip's
largest step of 50 ps, against 10 ps, took a run from about 14 s to
about 4.5 s, which matters most in the wide_input_pair fault, because
signoff plants each fault on one core (90 runs in 409 s). The nominal
runs at 50 ps cost about 1.6 times a run at 100 ps, which the three
nominal runs absorb in parallel with the samples.

The whole-block bench of the joined sfcomp was priced before it was
added to the sign-off. One cycle of the extracted bank with the logic
under d_cosim took 4.0 s at 50 ps on a lightly loaded machine, the
same as the bank alone, and 728 MB of memory against 721 MB. In the
run of commit aef0d21 a nominal run of the bench took about 250 s on
one core (the co-simulation of six cycles 40 s, bank_ramp's power run
at the same loads about 190 s, OpenSTA the rest) and each of the two
samples at tt about 107 s, about 970 core-seconds in all, within the 10
minutes that the plan's section 14 gives sfcomp. That run of
``signoff run signoff/sflash.toml``, alone on the machine apart from a
few single benches, took 2382 s, spec 1945 s and faults 436 s, against
1980 s for the whole stage in the CI run of commit 724c969.

6. Review of the logic and the timing bench
===========================================

The logic block, the timing bench and the transistor-level logic path
depart from the plan in three places. The path is simulated on the
kit's cells as Magic extracts them from the kit's layouts, because the
kit's SPICE netlist of the cells has no diffusion areas and runs 5% to
23% fast of the Liberty in each stage, and it is judged by pytest,
because signoff takes no command bench that reads none of its
netlists. The logic's SDC holds hit at 4.4 ns, the bank's decision at
ss_hot rounded up, above the 4.0 ns of the block's limits. The stages of
``make test`` run side by side, and the noise bench's short form takes
300 decisions a level. One reviewer, given only the requirements and
these changes, hunted for faults and ran cases on recorded outputs.
The findings are listed below with the fix taken and the test or run
that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 32 26 22 16

   * - No.
     - Failing case
     - Fix
     - Covered by
     - Status
   * - 17
     - The small logic-path case lost its SPEF, which .gitignore
       drops, and 15 tests of test_logic_path.py failed in the CI run
       of commit d536be5.
     - The SPEF committed, and .gitignore keeps every file under
       tests/cases.
     - tests/test_logic_path.py
     - fixed
   * - 18
     - A unit latest at 1 mV and another latest at 0.1 mV give a tau
       and a bound read from two units. A unit 0.3 mV above the latest
       and 30 ps slower read the tt bound 56 ps low.
     - The bench fails when the latest unit differs between the two
       timed cycles.
     - test_latest_unit_must_be_the_same_in_both_cycles
     - fixed
   * - 19
     - The plan's form of the path check, the kit's SPICE netlist,
       reads 0.83 and misses the 15% band, and no test showed the miss.
     - A strict xfail test on the kit's netlist lists the miss beside
       the passing test on the extracted cells.
     - test_routed_path_on_the_kit_netlist_agrees_at_tt
     - passes on the block routed with hit at 4.3 ns, where the kit's
       netlist reads 0.86, 0.01 inside the band; the extracted cells
       read 1.06
   * - 20
     - OpenSTA drives hit through buf_2 with a 46 ps slew, while the
       unit's hit moves in about 240 ps into 20 fF at ss_hot, so
       total_ns reads about 0.07 ns low there.
     - None yet. The error is under a tenth of the 0.89 ns of slack.
     - not covered
     - open
   * - 21
     - The hit delay counts from the mean clock arrival at the logic's
       registers, so total_ns also holds the logic's clock latency of
       about 0.5 ns at ss_hot, which the bank's clk pin does not see.
     - None. The row reads high, on the safe side, until the bank and
       the logic share one clock net in sfcomp.
     - not covered
     - open
   * - 22
     - The SDC's comment claimed a floor that nothing held, and a bank
       slower than the SDC's 4.4 ns would leave the logic signed off
       at too early a hit.
     - The comment reworded, and the own row hit_margin holds the SDC's
       delay no earlier than the decision at every corner.
     - hit_margin; test_margin_to_the_logic_constraint,
       test_constraint_read_from_the_sdc
     - fixed
   * - 23
     - In the CI run of commit d536be5 the half_tail fault ran its
       timing bench at one corner after another on one core. At
       ff_cold the patched bank's operating point failed gmin and
       source stepping under signoff's ngspice settings, that corner
       ran past 20 minutes and CI past its 60, and the pending row
       listed the fault's error as open.
     - The fault is planted at release only and its pending row is
       gone. The bench runs its two directions as two ngspice runs
       side by side, which took the tt run from about 6 to 3.8 minutes
       with the same figures.
     - ``make release``; the CI stage times
     - fixed in the deck (section 7, finding 23)

The reviewer also recomputed, and found sound, the tau and bound of
the recorded tt run, the bisection's replay (16 passes, 1.53 µV wide),
the routed load of each hit, the noise bench's standard error at 300
decisions (4.1%), the patch of half_tail and the side-by-side stages,
which share no output folder.

7. Fourth review
================

The plan's fourth review covered the joined block, the trimmed unit
and release 0.2, and its five findings follow. They are numbered 22 to
26 as the plan's review numbers them, which repeats the numbers of
findings 22 and 23 of section 6. The table gives the fix taken and the
test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 26 24 16

   * - No.
     - Failing case
     - Fix
     - Covered by
     - Status
   * - 22
     - CI runs past 60 minutes once release 0.2 lands. A deck of seven
       extracted banks costs 35 s a cycle and 5.3 GB, so a calibration
       with its 16 patterns costs about 40 minutes a run.
     - The whole quantizer runs outside CI as the long form, and CI
       runs the decomposed short form, with the weights set by initial
       condition and one read of each pattern a run.
     - the CI stage times of the first cim landing; the long form
       against the short form on one sample
     - not built yet (release 0.2)
   * - 23
     - half_tail could never pass a release. It was planted at release
       only, where decision_time does not fail (9.39 ns against 10 ns),
       and hit_margin went unused.
     - half_tail fails unit_decision in CI, and half_tail_bank fails
       hit_margin at release, with the SDC's hit delay at the measured
       decision rounded up to the next 0.1 ns. decision_time still
       does not fail under the fault (9.31 ns at ss_hot).
     - the half_tail fault in every CI run (unit_decision 3.62 ns at
       ss_hot against 3.5 ns); ``signoff sim`` of the timing bench on
       the patched bank (hit_margin -0.26 ns at ss_hot)
     - built; the release catch is not run by ``make release`` yet
   * - 24
     - The column was reset at the edge on which the banks decide, so
       every k of 1 or more read as code 0.
     - The plates return and the reset switch closes only at the
       falling edge of the deciding phase.
     - the interface study's settling case at three corners
     - not built yet (release 0.2)
   * - 25
     - calibration_gain fails on good chips, because a bank places its
       threshold only at one of its 31 trip points.
     - A probability model of at least 10,000 chips that must reach 99%,
       and a fine tap of the ladder per bank where n_th alone does not.
     - the probability model of the release 0.2 study
     - not built yet (release 0.2)
   * - 26
     - The column step followed vdd through the plate swing while the
       ladder did not, which moved the seventh boundary by 35 mV.
     - The plates swing between vss and vplate, the reference at the
       top of the ladder.
     - the column transfer bench at three corners against the ladder
       taps
     - not built yet (release 0.2)

The operating point of finding 23 failed for the solver's sake, not
for a floating node. The patched unit and bank have no net with fewer
than two source or drain connections, and the patched bank differs from
the clean one by exactly 33 tail fingers. The latches hold either state
while clk is low, and at ff_cold gmin and source stepping both failed,
after which ngspice's transient operating point ran for over 20
minutes. The clean bank's operating point converged to the latches'
midpoint, with every hit at 0.557 V. The timing deck now starts
its transient from 0 V on every node (uic), with clk low for the first
1 ns.

7.1 Repairs in this change
--------------------------

The trim of the output stage, the repairs of finding 23 and later use
of the bank brought up the cases below. Each has its fix and the test
or run that covers it, where one does.

.. list-table::
   :header-rows: 1
   :widths: 4 34 32 30

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - 27
     - The bank of the trimmed unit failed ct.2 and mcon.2 at the
       corners of both rings. A ring's side strip ended its contacts
       0.05 um from the cross strip, whose own contacts sit 0.12 um
       inside its edge, so the spacing fell to 0.17 um whenever the
       strip's length left little slack in its contact array.
     - The contacts of a side strip end 0.12 um from its ends.
     - drc of every ring in signoff/primitives.toml and
       signoff/sflash.toml
   * - 28
     - With the trimmed unit, KLU found the timing deck's matrix
       singular at the first step from uic, at a latch node of the
       left edge dummy, at every corner, clean or patched. The sparse
       solver ran the same deck, as did KLU with either dummy removed.
     - A 1e15 ohm shunt on every node of the timing deck (rshunt), at
       most 2 fA, with KLU kept.
     - the timing bench at three corners on the clean and the patched
       bank
   * - 29
     - ngspice writes its stop messages to stderr. The bench read both
       streams from one pipe, and a message split a timing_pass record
       of the patched bank at ss_hot, which failed the run.
     - The bench reads the two streams apart and parses stdout only.
     - test_stop_messages_on_stderr_leave_the_records_whole,
       test_error_on_stderr_fails
   * - 30
     - The timing deck's measures named first and last overwrote the
       parameters of the same names, which bound the directions that
       the deck times, so a deck of both directions stopped after one.
     - The measures are named hit_first and hit_last.
     - the timing bench at three corners
   * - 31
     - sugra.analysis.ramp took any hit level that parsed (17.64 V read
       as a 1), and judged polarity from the first and last samples, so
       16 units with a one-sample glitch at each end were refused as
       inverted.
     - A hit level more than 10 mV outside 0 V to vdd is refused, and
       polarity is judged from a step fitted to each unit's whole record.
     - test_hit_level_against_the_supply,
       test_glitch_at_both_ends_keeps_the_polarity,
       test_inverted_record_with_glitches_at_both_ends_is_refused
   * - 32
     - Four fault patches applied only with an offset of 2 to 20 lines,
       so a further move of their files could land a hunk elsewhere.
     - Every patch is cut again against the tree.
     - test_patch_applies_without_offset_or_fuzz
   * - 33
     - Through 50 ohm on one input only, or 1 kOhm on both,
       mean_offset can fail: each clock edge kicks both inputs.
     - The datasheet asks for equal source resistances of at most 50
       ohm on vin and vref.
     - no project run

8. Runs
=======

The memory study of section 3.1 runs on any netlist that holds the
sflash_unit subcircuit with the ports clk, vin, vref, hit, vdd and vss
in that order.

.. code-block:: sh

   python3 benches/unit_memory.py NETLIST --run FOLDER

The driver writes the deck with its .include line pointing at NETLIST
into FOLDER and prints the figures. One run takes about 80 s on one core.
The plan's unit is part of the deck and is always simulated on its
schematic devices. The rows of section 3.3 are run by signoff, which
supplies the models and the extracted unit to benches/unit_trip.sp.

The convergence run of section 5.2 takes the extracted bank, which
``signoff extract signoff/sflash.toml sflash_bank`` writes to
build/extracted/sflash_bank.spice, and one corner and step at a time.

.. code-block:: sh

   python3 benches/bank_step.py NETLIST --corner tt --tstep 50e-12 --run FOLDER
   python3 benches/bank_step.py NETLIST --corner tt --tstep 50e-12 --run FOLDER --power

The first prints the bisected trip points of the eight units and the
second the figures of the nominal run. At tt one bisection took 16 to
22 minutes and one nominal run 4 to 7 minutes on one core of a loaded
machine. Both need PYTHONPATH set to the checkout.

