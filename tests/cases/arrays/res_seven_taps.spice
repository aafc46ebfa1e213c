* ------------------------------------------------------------------
* res_seven_taps.spice    ideal ladder without port t7
* ------------------------------------------------------------------

.subckt res_array t0 t1 t2 t3 t4 t5 t6 t8 vss
r1 t0 t1 1428.2
r2 t1 t2 1428.2
r3 t2 t3 1428.2
r4 t3 t4 1428.2
r5 t4 t5 1428.2
r6 t5 t6 1428.2
r7 t6 t8 2856.4
.ends res_array
