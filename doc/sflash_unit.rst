.. ------------------------------------------------------------------
.. sflash_unit.rst    comparator unit of the stochastic flash, datasheet
.. ------------------------------------------------------------------

=====================
Stochastic flash unit
=====================

1. Design
=========

sflash_unit is the StrongARM comparator of the bank. The latch outputs
outp and outn drive two matched inverters (set and rst), a NOR SR latch
holds the decision while clk is low, and an output inverter on qb
drives hit. The unit evaluates while clk is high
and resets while clk is low, and hit is 1 when vin lies above vref plus
the unit's offset.

The cell is 10.10 um wide and 14.82 um tall. Its devices sit in five
rows, separated by three supply rails, as listed below from the
bottom.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Row
     - Devices
     - Placement
   * - A, nfet
     - M0, M1, M2
     - the two tail fingers next to the axis and the input pair outside
       them, gate pads down towards the pins
   * - vss rail
     -
     -
   * - B, nfet
     - M3, M4, M11, M13
     - M3 and M4 either side of the axis, the set and rst inverters'
       nfets three pitches out, under their pfets
   * - C, pfet
     - M5 to M10, M12, M14
     - M5 and M6 above M3 and M4, then the outp and outn reset devices,
       the dn1 and dn2 reset devices and the inverters' pfets
   * - vdd rail
     -
     -
   * - D, pfet
     - NOR and output pfets
     - the cross-coupled NOR devices either side of the axis, then the
       set and rst gates, then the output inverter on the left half only
   * - E, nfet
     - NOR and output nfets
     - as row D
   * - vss rail
     -
     -

The set and rst inverters sit in the latch's own rows, beyond the
reset devices, because the reset devices of outp, outn, dn1 and dn2
take the places next to M5 and M6 to keep those nodes short.

outp and outn stay within the centre of rows B and C. Each joins its
two drain strips next to the axis on a met3 riser, and reaches the
gates of the opposite pair in the channel between the rows on a short
crossing track. The path to the set or rst inverter takes one lower
track, and the two halves are mirror images, so that both nodes see the
same wiring and the same neighbours. The crossing tracks are the only
part that is not mirrored. Their neighbours are the opposite node and
its gate column, and clk and set and rst run on neither side of them.

clk enters at the axis below row A. A met1 bar under the input row
takes the tail's two gates and runs out to two met3 risers at the
cell's edges, which carry clk past the rows to the reset devices in
row C, so that it stays clear of the latch nodes. dn1 and dn2 rise
just outside the input pair to the sources of M3 and M4 and on to their
reset devices next to the outp and outn reset devices. set and rst rise
at the edges of rows B and C to their NOR gates, and q and qb cross
between rows D and E in the same way as outp and outn.

The ports of the unit are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Port
     - Direction
     - Meaning
   * - clk
     - in
     - 100 MHz clock, evaluate while high
   * - vin, vref
     - in
     - input and reference, on met2 pins at the lower edge
   * - hit
     - out
     - decision, held while clk is low, met3 pin at the upper edge
   * - vdd, vss
     - supply
     - 1.8 V nominal

2. Sizes
========

The device sizes are held in designs/sflash/sizes.toml and are listed
below. Every device has one finger of 0.15 um length except the tail,
which has two.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Section
     - Devices
     - W (um)
     - L (um)
   * - input_pair
     - M1, M2
     - 2.5
     - 0.15
   * - tail
     - M0
     - 2 × 0.5
     - 0.15
   * - latch_n, latch_p
     - M3 to M6
     - 0.5
     - 0.15
   * - reset_p
     - M7 to M10
     - 0.42
     - 0.15
   * - buffer_n, buffer_p
     - set and rst inverters
     - 0.42
     - 0.15
   * - sr_n, sr_p
     - NOR latch
     - 0.42, 0.84
     - 0.15
   * - out_n, out_p
     - output inverter
     - 0.42, 0.42
     - 0.15

The input pair's length is a design choice made for speed, and
``make sizes`` solves its width for an offset sigma of 15 mV with the
latch's share included. At L = 0.15 um it chose W = 2.5 um, with
13.42 mV from the pair and 6.67 mV from the latch, 14.99 mV calculated
and 15.05 mV over a Monte Carlo of 200 samples (seeds 1 to 200) of the
unit schematic at tt.

3. Trade study
==============

The sizes were chosen by a study of the drawn and extracted unit. Each
point is drawn, checked in DRC and LVS, extracted, and then simulated
twice: the late-decision bound at ss_hot (vref 0.9 V, the slower
direction, 15 fF on hit) and the charge per cycle at ff_cold (vdd and
clk together, hit toggling into 15 fF). The table gives the run of
``python benches/unit_study.py`` on the tree of commit 10fca7b, whose
points are listed in benches/study_points.toml. The table is ordered by
the bound.

.. list-table::
   :header-rows: 1
   :widths: 20 14 12 14 10 14 16

   * - Point
     - Pair W/L (um)
     - Tail
     - Latch, SR n/p (um)
     - Bound (ns)
     - Charge (fC)
     - outp, outn wiring (fF)
   * - fast
     - 2.5/0.15
     - 2 × 0.5
     - 1.0, 0.84/1.68
     - 2.69
     - 119.0
     - 3.79, 3.79
   * - wide_tail
     - 2.5/0.15
     - 2 × 1.0
     - 0.5, 0.42/0.84
     - 3.23
     - 105.7
     - 3.44, 3.45
   * - chosen
     - 2.5/0.15
     - 2 × 0.5
     - 0.5, 0.42/0.84
     - 3.39
     - 101.7
     - 3.44, 3.45
   * - one_finger_tail
     - 2.5/0.15
     - 1 × 0.5
     - 0.5, 0.42/0.84
     - 3.68
     - 99.3
     - 3.44, 3.44
   * - l025
     - 1.4/0.25
     - 2 × 0.5
     - 0.5, 0.42/0.84
     - 3.89
     - 97.2
     - 3.44, 3.44
   * - present
     - 0.75/0.5
     - 2 × 1.0
     - 0.5, 0.42/0.84
     - 5.18
     - 100.3
     - 3.43, 3.43

The limits are 3.5 ns and 90 fC, and no point meets both. The chosen
point meets the decision bound with 0.11 ns to spare and misses the
charge by 11.7 fC. Halving its tail (one_finger_tail, the half_tail
case) adds 0.29 ns and saves 2.4 fC, while doubling it saves 0.16 ns
and costs 4.0 fC, so the tail of 2 × 0.5 um is taken as its knee. The
pair at 0.25 um saves 4.5 fC but takes 3.89 ns, and the first sizes in
the new floorplan take 5.18 ns. Wider latch and SR devices cost more
charge than they save time.

A second run about the chosen point, on a drawing that differed only
in the via pads of the outp, outn, q and qb risers (it reproduced the
chosen point's figures), gave the points below. Output
inverters of 0.75 um each balance the two directions, and a pair of
2.0/0.18 um then saves 2.2 fC, with 0.04 ns left of the bound. None of
these was taken. None reaches the charge row, out_bal gains only
0.06 ns, and the others narrow the decision margin.

.. list-table::
   :header-rows: 1
   :widths: 30 36 12 12

   * - Point
     - Change from chosen
     - Bound (ns)
     - Charge (fC)
   * - out_bal
     - out_n and out_p 0.75 um
     - 3.33
     - 101.8
   * - out_bal_tail042
     - as out_bal, tail 2 × 0.42 um
     - 3.40
     - 101.2
   * - out_bal_l018
     - as out_bal, pair 2.0/0.18 um
     - 3.46
     - 99.5
   * - latch_p042
     - latch_p 0.42 um
     - 3.60
     - 101.5
   * - latch042
     - latch_n and latch_p 0.42 um
     - 3.94
     - 100.8

The charge was attacked in three layouts, each run through the same
study with the pair at 2.55 um, the width before ``make sizes`` settled
on 2.5 um. Only the second layout is kept in the history.

.. list-table::
   :header-rows: 1
   :widths: 56 14 14 16

   * - Layout
     - Bound (ns)
     - Charge (fC)
     - Kept
   * - dn1 and dn2 reset devices at the row ends, dn risers along the
       cell's edges beside the clk risers
     - 3.38
     - 111.6
     - no
   * - dn1 and dn2 reset devices next to the outp and outn reset
       devices, dn risers just outside the input pair
     - 3.39
     - 102.0
     - yes
   * - as the second, with one clk riser on the axis through the input
       row in place of the two at the edges
     - 3.41
     - 104.0
     - no

The third layout cut the clk wiring from 5.5 fF to 4.6 fF, but moved
clk's coupling onto dn1, dn2, outp and outn, and the simulated charge
rose. A single clk riser at one edge was also drawn and rejected, since
it coupled 0.66 fF of clk onto outp and 0.42 fF onto outn.

The charge estimate of sugra.analysis.charge, C V per cycle from the
extracted node capacitances and the activity of each node, splits the
chosen point's 106.4 fC at ff_cold into 64.2 fC on the devices and the
hit load and 42.2 fC on the extracted wiring. Of the wiring, the device
cells' own strips and gate pads hold 0.06 fF to 0.19 fF per terminal,
as an extraction of single device cells gives. 90 fC would need the
wiring cut by about 40%, with every latch node already within a few um
of its devices. Within the device list of the Sugra architecture,
section 6, and the 15 fF load, the row was therefore taken as out of
reach. Joined to the logic strip, every hit carries 4 fF, and the row
is met (section 5).

3.1 Output stage
----------------

The first unit drew its output stage as two matched inverters of
0.5/1.0 um, one on qb that drives hit and a dummy on q (hitb) that
matched the load of qb. q and qb lie behind the set and rst inverters,
so the SR latch carries no memory back to the StrongARM outputs, and
the dummy served no purpose. A breakdown of the charge at ff_cold by
terminal gave the hit pull-up with its 15 fF 17.6 fC and the hitb dummy
2.7 fC. The output inverter is now drawn at the minimum width of
0.42/0.42 um and the dummy is removed. The cell keeps its pitch of
10.10 um, so the bank keeps its floorplan, and rows D and E are 0.24 um
lower. The drawn and extracted unit gives the figures below against
the redrawn unit of commit 10fca7b, from ``signoff run
signoff/sflash.toml`` in the CI run of commit 1b07c0f.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - unit_charge before (fC)
     - 95.5
     - 86.4
     - 101.7
   * - unit_charge after (fC)
     - 88.48
     - 80.09
     - 94.17
   * - unit_decision before (ns)
     - 2.03
     - 3.39
     - 1.34
   * - unit_decision after (ns)
     - 1.99
     - 3.34
     - 1.32

The trim saves 7.0 to 7.5 fC a cycle at every corner and gains 0.04 to
0.05 ns of decision, slightly more than the netlist edits of the Sugra
architecture, section 6, which gave 95.9 fC and 3.37 ns. unit_charge is
then met at tt and ss_hot and missed at ff_cold by 4.2 fC, and the
four layouts are kept as records in runs/unit_charge (the three of the
table above and this one). With the 4 fF of the joined block in place
of 15 fF, the hit pull-up draws 10.8 fC less a cycle at ff_cold, and
the row is met with 6.7 fC to spare.

4. Wiring
=========

``make wiring`` extracts the unit as signoff does and reports every
capacitor of the extracted netlist on each net, that is the routing and
the metal of the device cells, with the part to the supplies and the
largest neighbours. The table compares the first drawn unit (commit
e2500c0) with this one, the trimmed unit of commit 1b07c0f.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 60

   * - Net
     - Before (fF)
     - After (fF)
     - Largest neighbours after (fF)
   * - outp
     - 5.60
     - 3.44
     - outn 0.96, dn2 0.43, clk 0.24
   * - outn
     - 5.54
     - 3.45
     - outp 0.96, dn1 0.43, clk 0.24
   * - q
     - 4.12
     - 2.36
     - qb 0.86, x1 0.21, set 0.11
   * - qb
     - 4.31
     - 3.31
     - q 0.86, set 0.33, x2 0.23, hit 0.20
   * - clk
     - 5.48
     - 5.49
     - rst 0.38, set 0.38, outn 0.24
   * - set
     - 2.46
     - 2.57
     - clk 0.38, qb 0.33, hit 0.26
   * - rst
     - 2.46
     - 2.22
     - clk 0.38, dn2 0.23, outp 0.11
   * - dn1
     - 1.65
     - 2.27
     - tail 0.48, outn 0.43, set 0.23
   * - dn2
     - 1.65
     - 2.27
     - tail 0.48, outp 0.43, rst 0.23

outp and outn lost 39% of their wiring, and their coupling to clk fell
from 1.2 fF to 0.24 fF. The 1.5 fF of the Sugra architecture, section 6,
is missed. About 1 fF of each is the metal of the seven device
terminals on the node, by the figures of single device cells, and the
outp-outn coupling of 0.96 fF was 0.94 fF in the first unit as well.
clk is longer than outp and outn, because it must reach both the
tail below the input row and the reset devices in row C without
passing the latch nodes. The dn nets grew, because the input pair is now 2.5 um wide and
its strips couple to the tail. q, rst and set are lighter than in the
redrawn unit of commit 10fca7b (3.28, 2.57 and 2.61 fF), because the
hitb dummy and its riser to the upper rows are gone, which leaves q
1 fF lighter than qb.

5. Rows
=======

The unit's rows are measured on the extracted unit alone, by
``signoff run signoff/sflash.toml``, with 4 fF on hit. The table gives
the figures of the run of commit aef0d21.

.. list-table::
   :header-rows: 1
   :widths: 30 16 14 14 14 12

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Verdict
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
   * - unit_sigma (mV, 30 samples)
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
   * - cm_low, cm_high (V)
     - 0.9 inside
     - 0.8 to 1.4
     - 0.9 to 1.4
     - 0.8 to 1.4
     - met

unit_charge counts the charge drawn from vdd and the charge the clk
source delivers while clk is high, over six cycles in which hit toggles
into the configured hit load. The charge estimate of section 3 is
compared with it in tests/test_charge.py, which runs the bench at tt
and holds the ratio between 0.9 and 1.2. In the run of commit aef0d21
the simulated charge over the estimate (charge_ratio) was 0.96 at tt,
0.98 at ss_hot and 0.94 at ff_cold.

The device list of the unit changed with the trim, and the fixed seeds
draw each device's mismatch in the order of the extracted netlist, so
the 30 samples are new draws. The offsets of the first 30 samples at tt
before and after the trim correlate by -0.21. unit_sigma rose from
17.92 mV to 19.48 mV at tt, and ``signoff sim signoff/sflash.toml
unit_trip --corner tt --samples 200`` gave 15.14 mV for the unit of
commit 10fca7b and 14.92 mV for the trimmed one, so the rise is the
draw of seeds 1 to 30 and not the circuit. In the 200 samples of the
trimmed unit, seeds 1 to 40 read 18.73 mV, against 11.59 to 15.85 mV
for the other four groups of 40. The bank's offset_sigma, the mean over 30
banks of 31 units, is 16.02 mV at tt in the run of commit 1b07c0f and
in that of commit aef0d21. In the latter, noise_ac, the stretch row,
reads 0.58, 0.64 and 0.54 mV, noise_agreement 1.09, 1.08 and 1.03, and
noise_precision 4.15% at every corner.
