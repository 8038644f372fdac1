khalba driver loop
* ------------------------------------------------------------------------------
* driver_loop.sp  --  driver loop margins, DAC-step settling, current
* ------------------------------------------------------------------------------

* The include runs the four loop-gain analyses first, as ac1 to ac4, and
* prints pm_deg and cm_pm_deg.
.include $ROOT/benches/driver_loop.inc

* ------------------------------------------------------------------------------
* Operating point and DAC steps
* ------------------------------------------------------------------------------

.control
set num_threads=1
save dp dn sump sumn vcm vidd#branch

* operating point
op
let cm_error_mv = 1000*((v(dp)+v(dn))/2-v(vcm))
echo "cm_error_mv = $&cm_error_mv"

* DAC steps up at 200 ns and back at 500 ns
tran 0.1n 800n 0 0.1n
let vdiff = v(dp)-v(dn)
let vcmout = (v(dp)+v(dn))/2
let vsum = v(sump)-v(sumn)
let isupply = i(vidd)
let idd = -1
meas tran idd avg isupply from=150n to=200n
let idd_ua = idd*1e6

* levels before each edge and at the end of each half
let base = 0
let high = 0
let low = 0
let dp_high = 0
let dp_low = 0
let dn_high = 0
let dn_low = 0
let cm_base = 0
let cm_mid = 0
let sum_base = 0
let sum_mid = 0
meas tran base avg vdiff from=150n to=200n
meas tran high avg vdiff from=460n to=500n
meas tran low avg vdiff from=760n to=800n
meas tran dp_high avg v(dp) from=460n to=500n
meas tran dp_low avg v(dp) from=760n to=800n
meas tran dn_high avg v(dn) from=460n to=500n
meas tran dn_low avg v(dn) from=760n to=800n
meas tran cm_base avg vcmout from=150n to=200n
meas tran cm_mid avg vcmout from=460n to=500n
meas tran sum_base avg vsum from=150n to=200n
meas tran sum_mid avg vsum from=460n to=500n
let step_mv = 1000*(high-base)
let band = 0.01*abs(high-base)

* peak summing-node and common-mode excursions on either edge
let sum_dev = abs(vsum-sum_base)
let sum_dev2 = abs(vsum-sum_mid)
let cm_dev = abs(vcmout-cm_base)
let cm_dev2 = abs(vcmout-cm_mid)
let sum_rise = -1
let sum_fall = -1
let cm_rise = -1
let cm_fall = -1
meas tran sum_rise max sum_dev from=200n to=450n
meas tran sum_fall max sum_dev2 from=500n to=750n
meas tran cm_rise max cm_dev from=200n to=450n
meas tran cm_fall max cm_dev2 from=500n to=750n
let sum_peak_mv = 1000*max(sum_rise,sum_fall)
let cm_kick_mv = 1000*max(cm_rise,cm_fall)

* single-ended settling, each output to 1% of the differential step
* The distance outside the band crosses zero for the last time when the
* output has settled, with or without overshoot.
let dp_rise_out = abs(v(dp)-dp_high)-band
let dn_rise_out = abs(v(dn)-dn_high)-band
let dp_fall_out = abs(v(dp)-dp_low)-band
let dn_fall_out = abs(v(dn)-dn_low)-band
let dp_rise_end = -1
let dn_rise_end = -1
let dp_fall_end = -1
let dn_fall_end = -1
meas tran dp_rise_end when dp_rise_out=0 cross=last from=201n to=500n
meas tran dn_rise_end when dn_rise_out=0 cross=last from=201n to=500n
meas tran dp_fall_end when dp_fall_out=0 cross=last from=501n to=800n
meas tran dn_fall_end when dn_fall_out=0 cross=last from=501n to=800n
let rise_ns = 1e9*(max(dp_rise_end,dn_rise_end)-200n)
let fall_ns = 1e9*(max(dp_fall_end,dn_fall_end)-500n)
let settle_ns = max(rise_ns,fall_ns)

* figures
echo "settle_ns = $&settle_ns"
echo "idd_ua = $&idd_ua"
echo "dc_loop_gain_db = $&ac2.dc_loop_gain_db"
echo "sum_peak_mv = $&sum_peak_mv"
echo "cm_kick_mv = $&cm_kick_mv"
echo "ugf_mhz = $&ac2.ugf_mhz"
echo "cm_dc_gain_db = $&ac4.cm_dc_gain_db"
echo "cm_ugf_mhz = $&ac4.cm_ugf_mhz"
echo "step_mv = $&step_mv"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
.endc

.end
