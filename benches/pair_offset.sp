input offset of the interdigitated and common-centroid pairs
* ------------------------------------------------------------------
* pair_offset.sp    input offset of both drawn nfet pairs
* ------------------------------------------------------------------

.param itail = 40u

* ------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------
* Gates and drains sit at half the supply and each tail sinks 40 uA,
* 20 uA for each side. The gate difference is split evenly about
* the common mode, and vdiff counts it in millivolts so that the
* measures print the figures as they stand.

vcm   cm   0 {vdd/2}
vdiff diff 0 0
ega   ga   cm diff 0  0.5m
egb   gb   cm diff 0 -0.5m

vdai dai 0 {vdd/2}
vdbi dbi 0 {vdd/2}
vdac dac 0 {vdd/2}
vdbc dbc 0 {vdd/2}

xinter    dai dbi ga gb si 0 pair_interdigitated
xcentroid dac dbc ga gb sc 0 pair_common_centroid
itaili si 0 {itail}
itailc sc 0 {itail}

* ------------------------------------------------------------------
* Offset
* ------------------------------------------------------------------
* The offset is ga - gb where both drains carry the same current.
* The sweep spans eight kit sigmas either way in steps of 0.1 mV.
* Steps of 1 uV gave the same figures to seven digits.

.control
set num_threads=1
dc vdiff -40 40 0.1
meas dc offset_interdigitated_mv when i(vdai)=i(vdbi)
meas dc offset_centroid_mv when i(vdac)=i(vdbc)
.endc

.end
