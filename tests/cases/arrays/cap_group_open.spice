* ------------------------------------------------------------------
* cap_group_open.spice    ideal capacitor array, group d unconnected
* ------------------------------------------------------------------

.subckt cap_array top a b c d vss
ca top a 137.78f
cb top b 137.78f
cc top c 137.78f
cs top vss 20f
.ends cap_array
