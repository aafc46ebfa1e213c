unit capacitance and group ratios of the MIM capacitor array
* ------------------------------------------------------------------
* cap_array.sp    unit capacitance and group match of cap_array
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Drive
* ------------------------------------------------------------------
* The top plate carries 1 V of AC and each group is held at 0 V by
* its own source, so a source's current is that group's capacitance
* to the top plate alone. Wiring to vss and the dummies is not seen.

vtop top 0 dc 0 ac 1
va   a   0 0
vb   b   0 0
vc   c   0 0
vd   d   0 0
vss  vss 0 0

xarray top a b c d vss cap_array

* ------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------
* A group under half the mean of the four is taken as unconnected,
* and the run stops without figures.

.control
set num_threads=1
ac lin 1 1meg 1meg

* group capacitances in fF
let to_ff = 1e15/(2*pi*1e6)
let groups = vector(4)*0
let groups[0] = imag(i(va))*to_ff
let groups[1] = imag(i(vb))*to_ff
let groups[2] = imag(i(vc))*to_ff
let groups[3] = imag(i(vd))*to_ff
let average = mean(groups)
let least = vecmin(groups)
if least lt average/2
  echo error: a group of cap_array carries under half the mean capacitance
  quit 1
end

* worst group, with its sign
let departures = (groups/average - 1)*100
let high = vecmax(departures)
let low = vecmin(departures)
let unit_ff = average/4
let ratio_error_pct = high*((high + low) ge 0) + low*((high + low) lt 0)
let ratio_ab_pct = (groups[0]/groups[1] - 1)*100
echo unit_ff = $&unit_ff
echo ratio_error_pct = $&ratio_error_pct
echo ratio_ab_pct = $&ratio_ab_pct
.endc

.end
