ratio error of the 1:4 nfet mirror at its design current
* ------------------------------------------------------------------
* mirror_ratio.sp    output current error of the drawn mirror
* ------------------------------------------------------------------

.param iref = 10u

* ------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------
* An ideal source feeds the reference side its 10 uA design current
* and the output is held at half the supply.

vdd  vdd 0   {vdd}
iref vdd ref {iref}
vout out 0   {vdd/2}

xmirror ref out 0 mirror

* ------------------------------------------------------------------
* Figure
* ------------------------------------------------------------------

.control
set num_threads=1
op
let ratio = 4
let ratio_error_pct = (-i(vout)/(ratio*@iref[dc]) - 1)*100
echo ratio_error_pct = $&ratio_error_pct
.endc

.end
