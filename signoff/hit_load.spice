* ------------------------------------------------------------------
* hit_load.spice    load on every hit in the unit and bank benches
* ------------------------------------------------------------------
* Included by signoff/sflash.toml in every deck. The value is the
* largest hit load of the extracted sfcomp, wire beyond the bank's own
* and the logic's pin, rounded up to the next whole fF by `make
* hit-load` (sugra.analysis.hitload). On the ten-row strip routed with
* hit at 4.2 ns it read 3.564 fF on hit[8], 1.837 fF of wire and
* 1.727 fF of buf_2 pin, and 3.293 fF on average.

.param hit_load = 4f
