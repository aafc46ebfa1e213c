.. ------------------------------------------------------------------
.. sflash_logic.rst    ones count and threshold compare, datasheet
.. ------------------------------------------------------------------

================================
Ones count and threshold compare
================================

1. Design
=========

sflash_logic turns the 31 decisions of the stochastic flash bank into
the output of the digitally-controlled comparator. It counts the hit
bits that are 1 (n_H) and compares the count with the threshold n_th.
Both results are registered on the rising clk edge that starts the next
evaluation, so the whole path from the comparator decision to the
register fits in one 10 ns period with no extra latency.

The compare is merged into the count. out is bit 5 of
n_H + 32 - n_th, which is set exactly when n_H is at least n_th, so no
magnitude comparator follows the tree. n_th is static while the bank
converts and is written only while it is idle.

The ports are listed below. There is no reset, because both registers
are loaded on every edge.

.. list-table::
   :header-rows: 1
   :widths: 14 14 10 62

   * - Port
     - Direction
     - Width
     - Meaning
   * - clk
     - in
     - 1
     - the comparators' clock
   * - hit
     - in
     - 31
     - unit decisions
   * - nth
     - in
     - 5
     - threshold n_th, held static
   * - count
     - out
     - 5
     - n_H, registered
   * - out
     - out
     - 1
     - n_H >= n_th, registered

2. Trees
========

The count and the compare are two carry-save trees of one-bit 3:2
compressors (sflash_csa). Ten leaf compressors take hit[29:0] in threes
and feed both trees, so each of these hits drives one compressor. The
compare tree then takes the leaf outputs, hit[30] and the six bits of
32 - n_th, one bit at each weight from 1 to 32. The count tree takes
the leaf outputs and hit[30] alone. Each tree holds 16 compressors of
its own, placed as the table below gives.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Tree
     - Weight 1
     - Weight 2
     - Weight 4
     - Weight 8
   * - leaves (shared)
     - 10
     - 0
     - 0
     - 0
   * - compare
     - 5
     - 7
     - 3
     - 1
   * - count
     - 5
     - 7
     - 3
     - 1

Each column is reduced three bits at a time, the three earliest first,
until at most two bits are left. The static bits of 32 - n_th are the
earliest, so they meet the first carries and add no stage to the hit
paths. The latest of each three goes on input b, which the mapped
compressor passes to sum through one xnor2 where a and c pass through
two. The compare tree ends in two rows, which a 6-bit adder sums for
bit 5, and the count tree ends in one row.

3. Implementation
=================

``make logic`` synthesises the RTL with Yosys and ABC's speed script
and places and routes it with ORFS (flow/sflash_logic) as a strip as
wide as the bank, 340.2 um by 32.64 um with ten rows, which lies along
the bank's upper edge in the joined block sfcomp ("Stochastic flash
bank", section 9). The hit[k] pins are on met2 on the strip's lower
edge, each on the met2 track nearest the bank's hit[k] at
15.35 + 10.1 k um from the strip's left edge and at most 0.22 um from
it. clk enters on met3 at the left edge, 4.42 um above the lower edge,
and nth[4:0], count[4:0] and out are on met2 on the upper edge. The
supply grid is met1 rails under met4 straps, which carry the VDD and
VSS pins, because the kit's met5 straps at 27.2 um pitch do not fit a
core of ten rows. Every compressor is
mapped alone and kept whole in synthesis, so the trees keep the depth
that the RTL gives them. The kit's full-adder and maj3 cells are not
used, because before placement they made the compare 2.9 ns and 2.0 ns
slower at ss_100C_1v60.

Every port is buffered with sky130_fd_sc_hd__buf_2, and the buffers
are held at that size, so each hit pin loads its unit alike. After
global placement each hit buffer is set on the free site nearest to
the point under its pin in the lowest row and held there, because
placement otherwise pulled the buffer of hit[30] 100 to 250 um towards
its fanout. Timing is
repaired at the slow and the fast corner after the clock tree is built
and again after global routing, towards 2 ns of setup slack at ss with
the hit delay of the SDC. The results are written to
build/sflash_logic (synth.v, final.odb, final.gds and final.v).

The size of the block is given below.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - cells after synthesis
     - 240
   * - die
     - 340.2 um x 32.64 um
   * - cell area
     - 2472 um2
   * - wire length
     - 5237 um
   * - power, testbench workload at tt
     - 0.51 mW

A square of 63.7 um, the block as it stood before the strip, was routed
beside the strip in the floorplan study of the joined block. Its logic
was faster (4.349 ns from hit to the out register at ss_100C_1v60), but
its hit wires to the bank would have loaded the units with up to
49.2 fF.

4. Timing
=========

The constraints are in flow/sflash_logic/sflash_logic.sdc. clk has a
10 ns period with 0.2 ns of setup and 0.05 ns of hold uncertainty.
Every input is driven by buf_2 and every output loads 10 fF. hit
arrives 4.2 ns after the mean clock arrival at the registers, with
0.1 ns as its earliest arrival. The 4.2 ns is the bank's decision time
at ss_hot with the hit loads of the joined block (4.130 ns in the
timing bench, "Stochastic flash bank", section 7), rounded up to the
next 0.1 ns, and lies above the 4.0 ns that the block's limits require
at least. The Tcl variable hit_input_delay holds it, so
that the timing bench can time each corner with its own decision. The
outputs have 2.0 ns to the next stage. Cell and net delays are derated
by 5% early and late. The paths from nth are bounded by one period and
have no hold check, because nth is static.

The table gives the figures of ``signoff run signoff/sflash_logic.toml
--record`` after ``make logic`` on commit aef0d21, with parasitics
extracted by signoff. The arrival is the time at the D pin of the out
register from the clock edge, and the logic delay is that arrival less
the time at the hit pin, which holds the 4.2 ns input delay and the
clock latency that it counts from. The logic delay holds the port buffer, both
trees' wiring and the 5% derate, and stays inside the 4.5 ns that the
budget at ss gives the count and compare, so count is registered beside
out.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (ns)
     - ss_100C_1v60
     - tt_025C_1v80
     - ff_n40C_1v95
   * - setup slack, worst (out)
     - 0.915
     - 3.145
     - 4.062
   * - arrival at out register
     - 9.346
     - 7.000
     - 5.978
   * - logic delay, hit pin to out register
     - 4.341
     - 2.354
     - 1.481
   * - hold slack, worst
     - 0.725
     - 0.341
     - 0.197

5. Verification
===============

The testbench (tb/sflash_logic_tb.sv) checks count and out one cycle
after each input. It runs every n_th against every count from 0 to 31,
with the ones of each pattern spread from a start bit by a step that
both change from case to case, and then 4,000 random patterns from a
fixed xorshift seed. The random patterns take five densities, and
three in four of them take an n_th within one of their count. A
watchdog ends the run after 5,124 cycles.

tests/test_logic.py runs the testbench under Icarus on the RTL and on
synth.v and final.v with the kit's cell models, and checks that a
compare one past or one short of the threshold, a count without its
top bit and a missing or garbled netlist all fail. Signoff runs the
same testbench under Verilator on the RTL and both netlists, draws its
mutants from the RTL and proves the final netlist equal to synth.v and
to the RTL. Its fault strict_compare plants a compare one past the
threshold (n_H > n_th) in a copy of the RTL, which the testbench must
fail.

6. Transistor-level path
========================

The logic delay is not simulated again by signoff, so one event is
simulated at transistor level on the routed netlist at tt and compared
with OpenSTA (sugra.analysis.logic_path). With n_th at 16, every hit
rises together from 0, each driven by buf_2 as the SDC gives. The path
that sets the out register's D pin is traced back from its last edge
through each cell's Liberty function, and OpenSTA times exactly that
path with the same extracted wiring and without derates. Both count
from the hit pin. The simulation must lie within 15% of OpenSTA.

The kit's SPICE netlist of the cells carries no diffusion area and no
wiring inside the cells, while the Liberty tables were characterised
on extracted cells, so each stage of the plain netlist runs 5 to 23%
faster than OpenSTA gives. The path is therefore simulated on the cells
as Magic extracts them from the kit's layouts, and the plain netlist is
run beside it. The table gives the figures of
``python -m sugra.analysis.logic_path --corner tt`` on the routed strip
of commit aef0d21. The test test_routed_path_agrees_with_opensta_at_tt
runs the same bench on every CI run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Cells
     - Simulated (ps)
     - OpenSTA (ps)
     - Ratio
   * - extracted from the kit's layouts
     - 1763.1
     - 1637.5
     - 1.077
   * - the kit's SPICE netlist
     - 1375.6
     - 1868.5
     - 0.736

The path on the extracted cells runs from hit[13] through its port
buffer and twelve stages to the D pin of out. The kit's netlist sets
its last edge from hit[19], on a path that OpenSTA gives 1868.5 ps
through two buffers that repair placed on the strip's longer wires.
Neither is OpenSTA's worst path (2192.8 ps), whose side inputs this
event never sets. The kit's netlist read 0.83 on the square of commit
d536be5, 0.86 on the square routed with hit at 4.3 ns and reads 0.74
on the strip, so its test is again a listed miss (strict xfail).
