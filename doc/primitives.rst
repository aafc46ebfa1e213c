.. ------------------------------------------------------------------
.. primitives.rst    layout primitives of Sugra, datasheet
.. ------------------------------------------------------------------

==================
Layout primitives
==================

1. Design
=========

Each primitive is drawn by klayout.db from device cells that Magic's
sky130 generators write, one cell per device. Matched devices share one
diffusion as fingers, grouped in units of two fingers around a common
drain, with one dummy finger at each end whose gate, source and drain
are tied to the source. Drains run on met2 tracks over the diffusion,
gates on met2 tracks above the gate pads, and the source on a met1 bus
below the row. Every test instance is enclosed by a tap ring.

A ring is four tap strips. The bottom and top strips run the full
width, and the side strips fit between them. The contacts of a side
strip end 0.12 um from its ends, as far as the cross strip's own
contacts lie inside its edge, so that ct.2 holds at the corners for
any length of strip.

A capacitor array is a grid of cap_mim_m3_1 units inside a ring of
dummy units. The top plates of the active units form one net, joined
through via4 to a met5 line over each column. Each unit belongs to one
of up to four groups, and its bottom plate reaches the group's met3 bus
in the channel above its row through a met4 riser from the cell's own
bottom-plate strip. Every unit of a group therefore has the same riser
and the same via, and every channel carries every group's bus. Two
shields on vss line each channel, so that no bus couples to a plate.
Columns alternate in mirror image, so that neighbours face each other
with bottom-plate strips or with top plates and never with one of each.
The groups are assigned in pairs placed point-symmetric about the
centre, so that they share one centroid, and the pairs are then swapped
until each group is spread evenly over rows and columns. A dummy has
both plates on vss. The units stand 1.2 um apart (capm.2b) and every
other met3 stands 1.2 um from a plate, which sets the pitch of 7.06 um
by 10.28 um for 4 um units with four groups.

A resistor array is a row of res_high_po units of one width with one
dummy unit at each end, under one rpm and one psdm. In series the units
form a ladder with a tap at every junction, the junctions alternating
between the top and bottom heads. In parallel every unit runs from the
bottom bus to the top bus. The heads of a dummy are tied to the ring
beside it.

The primitives and their patterns are listed below. Fingers are read
from left to right, D is a dummy.

.. list-table::
   :header-rows: 1
   :widths: 26 34 40

   * - Primitive
     - Function
     - Pattern
   * - pair_interdigitated
     - sugra.primitives.pairs
     - ABAB units, fingers D AA BB AA BB D
   * - pair_common_centroid
     - sugra.primitives.pairs
     - ABBA units, fingers D AA BB BB AA D
   * - mirror
     - sugra.primitives.pairs
     - 1:N with the reference unit in the middle, fingers D OO OO RR OO OO D for N = 4
   * - guard_ring_ptap
     - sugra.primitives.rings
     - closed p+ tap ring on vss
   * - guard_ring_ntap
     - sugra.primitives.rings
     - closed n+ tap ring on vdd, in one n-well with the group
   * - strongarm
     - sugra.primitives.strongarm
     - the comparator unit of the stochastic flash
   * - cap_array
     - sugra.primitives.arrays
     - nx by ny MIM units in up to four common-centroid groups, a ring of dummies
   * - res_array
     - sugra.primitives.arrays
     - n res_high_po units in series or parallel, one dummy at each end

2. Test instances
=================

The test instances take their sizes from designs/primitives/instances.toml
and their schematics from xschem/. Their ports are given below. The pairs
and the mirror sit in a guard_ring_ptap on vss, and the mirror's source
bus joins that ring.

.. list-table::
   :header-rows: 1
   :widths: 24 30 30 16

   * - Cell
     - Devices
     - Ports
     - Area (um2)
   * - pair_interdigitated
     - two nfet_01v8, four fingers of W = 1 um, L = 0.5 um each
     - da, db, ga, gb, s, vss
     - 51.5
   * - pair_common_centroid
     - as pair_interdigitated
     - da, db, ga, gb, s, vss
     - 51.5
   * - mirror
     - nfet_01v8, L = 1 um, two reference fingers and eight output fingers of W = 1 um
     - ref, out, vss
     - 82.6
   * - guard_ring_ptap
     - one nfet_01v8, W = 1 um, L = 0.15 um
     - d, g, s, vss
     - 9.9
   * - guard_ring_ntap
     - one pfet_01v8, W = 1 um, L = 0.15 um
     - d, g, s, vdd
     - 11.7
   * - strongarm
     - 26 devices, sized by designs/sflash/sizes.toml
     - clk, vin, vref, hit, vdd, vss
     - 155.7
   * - cap_array
     - 36 cap_mim_m3_1 of W = L = 4 um, four groups of four active units and 20 dummies
     - top, a, b, c, d, vss
     - 3059.6
   * - res_array
     - 10 res_high_po_1p41 of L = 5 um, eight in series and two dummies
     - t0 to t8, vss
     - 243.0

Every instance passes the kit's DRC, LVS with sizes, and extraction in
``signoff run signoff/primitives.toml``, which also gave the areas.

3. Rows
=======

The pairs are measured by benches/pair_offset.sp, which holds both pairs
with their gates and drains at vdd/2 and a 40 uA tail, and sweeps the
gate difference until the drain currents agree. The mirror is measured
by benches/mirror_ratio.sp with 10 uA into ref and out held at vdd/2.
Magic extracts each finger as a device of its own, and the kit scales
its threshold mismatch with each device's width, so the drawn pair
carries 1.28 times the mismatch of the schematic's single W = 4 um
devices. The rows therefore bracket the value of the extracted fingers,
5.05 mV for the pair, from sugra.analysis.mismatch.

The capacitor array is measured by benches/cap_array.sp, which drives
the top plate with 1 V of AC at 1 MHz and holds each group at 0 V with
its own source, so that a source's current gives that group's
capacitance to the top plate alone. The ladder is measured by
benches/res_array.sp with t0 at 0 V and t8 at 1 V. Both cells are
extracted with their wiring capacitance, and the ladder also with its
wiring resistance, about 10.6 ohm at each head.

The figures below are from ``signoff run signoff/primitives.toml`` on
the extracted layouts, with 30 mismatch samples (seeds 1 to 30) where a
sigma is given, in the run of commit 0743ff2.

.. list-table::
   :header-rows: 1
   :widths: 30 18 13 13 13 13

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Hand value
   * - offset_sigma_interdigitated (mV)
     - 3.03 to 7.07
     - 6.03
     - 6.05
     - 6.02
     - 5.05
   * - offset_sigma_centroid (mV)
     - 3.03 to 7.07
     - 4.70
     - 4.73
     - 4.68
     - 5.05
   * - mirror_ratio_error (%)
     - -2 to 2
     - 0.92
     - 0.03
     - 1.71
     - 0.89, 0.05, 1.61
   * - mirror_ratio_sigma (%)
     - 1.63 to 5.62
     - 3.87
     - 3.25
     - 4.72
     - 3.26, 2.72, 4.02
   * - cap_unit (fF)
     - 34.4 to 37.9
     - 36.58
     - 36.58
     - 36.58
     - 34.45
   * - cap_ratio_error (%)
     - -0.1 to 0.1
     - 0.024
     - 0.024
     - 0.024
     - 0
   * - cap_ratio_sigma (%)
     - 0.048 to 0.112
     - 0.078
     - 0.078
     - 0.078
     - 0.080
   * - res_unit (ohm)
     - 1285 to 1571
     - 1449.4
     - 1492.0
     - 1427.0
     - 1428.2, 1470.8, 1405.8
   * - res_tap_error (%)
     - -0.05 to 0.05
     - -0.0004
     - 0.0003
     - 0.0004
     - 0
   * - res_tap_sigma (%)
     - 0.111 to 0.260
     - 0.210
     - 0.207
     - 0.213
     - 0.186, 0.182, 0.188

The hand value of a pair is the square root of two times the threshold
sigma of one side, which the kit gives as 3.356 mV um over the square
root of the finger area, times a geometry factor of 1.506 at W = 1 um and
L = 0.5 um, divided by the square root of the four fingers. A run of 300
samples at tt gave 4.91 mV and 4.95 mV for the two pairs. The systematic
ratio error of the mirror is gds/Id times the difference between the
output's 0.9 V and the reference's gate voltage, with gds/Id from an .op
of the mirror, and its sigma is gm/Id times the threshold sigma of the
two sides. The kit models no gradients, so the two pairs differ only in
their draws.

The hand values of the arrays come from sugra.analysis.passives, which
reads the kit's combined model library that the sign-off simulates. A
unit of W = L = 4 um is 2 fF/um2 over (W + 0.15 um)(L + 0.15 um), or
34.45 fF. Magic adds 1.86 fF of fringe between the plates of a lone
unit and the array's wiring another 0.26 fF, which gives the extracted
36.58 fF. The kit draws each unit with a sigma of 0.47% over the square
root of its effective area, 0.113%, so the ratio of two groups of four
has 0.080%, and the extracted fringe, which carries no mismatch, brings
that to 0.075%. Note that the older model file of the kit gives 2.8%
over the square root of the area, about 0.7% for this unit, and that
figure is not what the sign-off simulates. The MIM model has no
temperature term, so its rows agree at every corner.

A res_high_po unit of w = 1.41 um and l = 5 um has a body of 325 ohm/sq
over an effective length of l + 0.247 um and an effective width that
moves with the corner's poly width, with a temperature coefficient of
0.514e-3 per degree about 30 C, and a head of 345.8 ohm/sq over
w + 0.156 um, 221 ohm. The kit draws the body with a sigma of 2.06% over
the square root of its drawn area and the head with 6.3% over the
square root of its width, 1.05% for the unit. The middle tap of eight
units then moves by 1.05% times the square root of 16/512 of the span,
0.186%. The ladder's nominal tap error is the difference of its
extracted head resistances alone.

4. Layout checks
================

Two checks read the GDS alone and are run on every built cell by
``make check-layout``. sugra.checks.rings holds each ringed cell to the
rings that designs/rings.toml lists for it, each given by its kind (p+
tap on the substrate or n+ tap in n-well) and its net. Every listed ring
must be a closed tap loop under one implant, its net is traced from the
tap through li1 and the metals to a port label, every gate must lie
inside a ring, and a closed ring that the table does not list fails.
A cell without an entry fails. The cells and their rings are given
below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Cell
     - Rings
   * - pair_interdigitated, pair_common_centroid, mirror, guard_ring_ptap
     - p+ on vss
   * - guard_ring_ntap
     - n+ on vdd
   * - sflash_bank
     - p+ on vss and n+ on vdd

sflash_unit is not read by the ring check, because it has tap rails and
no ring. sugra.checks.dummies extracts the transistors from the geometry with
KLayout and requires every matched row, a diffusion that carries two or
more distinct devices, to end in a dummy finger on both sides. It also
reads capacitor arrays and resistor rows. A MIM unit is a dummy where
its two plates are on one net, and every place on the outer rows and
columns of an array with an active unit must hold a dummy. A resistor
unit is a dummy where its two heads are on one net, and a row of two or
more active units of one size must end in a dummy on both sides. The
planted faults below are run by signoff, and each is caught.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Fault
     - Patch
     - Message
   * - ring_gap
     - the right side of every p+ ring left out
     - tap is not closed into a ring
   * - bank_ring_ptap_cut
     - the right side of the bank's p+ ring left out
     - no closed p+ ring on vss
   * - bank_ring_ntap_cut
     - the right side of the bank's n+ ring left out
     - no closed n+ ring on vdd
   * - no_edge_dummies
     - pair_common_centroid drawn without its end dummies
     - end dummy missing on the left and right
   * - cap_ring_gap
     - one dummy of the left side of the cap_array ring left out
     - dummy missing on the left side
   * - no_res_dummy
     - the dummy at the right end of the res_array row left out
     - end dummy missing on the right
