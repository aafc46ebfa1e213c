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
     - 28 devices, sized by designs/sflash/sizes.toml
     - clk, vin, vref, hit, vdd, vss
     - 158.2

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

The figures below are from ``signoff run signoff/primitives.toml`` on
the extracted layouts, with 30 mismatch samples (seeds 1 to 30) where a
sigma is given.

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
more distinct devices, to end in a dummy finger on both sides. The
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
