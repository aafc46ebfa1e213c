* ------------------------------------------------------------------
* res_ladder.spice    ideal ladder, units set by u1 to u8
* ------------------------------------------------------------------

.subckt res_array t0 t1 t2 t3 t4 t5 t6 t7 t8 vss
r1 t0 t1 {1428.2*u1}
r2 t1 t2 {1428.2*u2}
r3 t2 t3 {1428.2*u3}
r4 t3 t4 {1428.2*u4}
r5 t4 t5 {1428.2*u5}
r6 t5 t6 {1428.2*u6}
r7 t6 t7 {1428.2*u7}
r8 t7 t8 {1428.2*u8}
.ends res_array
