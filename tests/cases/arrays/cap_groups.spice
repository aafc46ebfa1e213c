* ------------------------------------------------------------------
* cap_groups.spice    ideal capacitor array, groups set by ga to gd
* ------------------------------------------------------------------

.subckt cap_array top a b c d vss
ca top a {4*34.445f*ga}
cb top b {4*34.445f*gb}
cc top c {4*34.445f*gc}
cd top d {4*34.445f*gd}
cs top vss 20f
.ends cap_array
