* ------------------------------------------------------------------
* cap_three_groups.spice    ideal capacitor array without port d
* ------------------------------------------------------------------

.subckt cap_array top a b c vss
ca top a 137.78f
cb top b 137.78f
cc top c 137.78f
.ends cap_array
