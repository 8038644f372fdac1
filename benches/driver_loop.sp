khalba driver loop
* ------------------------------------------------------------------------------
* driver_loop.sp  --  driver loop margins, DAC-step settling, current
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------

vdd     vdd     0       {vdd}
vidd    vdd     vdd_drv 0
iref    vdd     ibias   10u
xbias   vdd 0 ibias vbp vcm khalba_bias

* stiff mid-rail for the input legs
vcmref  cmref   0       {vdd/2}

* bridge trim at code 8, nearest C0
vtrim3  trim3   0       {vdd}
vtrim2  trim2   0       0
vtrim1  trim1   0       0
vtrim0  trim0   0       0

* ------------------------------------------------------------------------------
* DAC bit
* ------------------------------------------------------------------------------

* d rises at 200 ns and falls at 500 ns, 1 ns source edges
vbitd   bitd_in  0      pulse({vdd} 0 200n 1n 1n 299n 1)
vbitdb  bitdb_in 0      pulse(0 {vdd} 200n 1n 1n 299n 1)
xinvd   bitd_in  0 0 vdd vdd d  sky130_fd_sc_hd__inv_1
xinvdb  bitdb_in 0 0 vdd vdd db sky130_fd_sc_hd__inv_1
cwd     d       0       20f
cwdb    db      0       20f

* ------------------------------------------------------------------------------
* Driver
* ------------------------------------------------------------------------------

xdriver   vdd_drv 0 ibias vbp vcm inp inn sump sumn sump sumn cmfb cmfb dp dn khalba_driver
xload     vdd 0 ibias vbp vcm d db sump sumn dp dn trim3 trim2 trim1 trim0 driver_load

* input legs at rest, 1 kohm source
rsrcp     cmref inp 1k
rsrcn     cmref inn 1k

* ------------------------------------------------------------------------------
* Driver copy with its loops broken
* ------------------------------------------------------------------------------

* Both loops are broken between the block's own ports (pair gates apart from
* the summing nodes, sink gates apart from the CMFB output), so the same deck
* runs on the extracted layout. With every probe at 0 V this copy is the
* driver above. It has its own bias and loads, so the probes disturb nothing
* the transient measures. Its DAC bit is held at the starting state of the
* main bit.
ireflp    vdd ibias_loop 10u
xbiaslp   vdd 0 ibias_loop vbp_loop vcm_loop khalba_bias
xdriverlp vdd 0 ibias_loop vbp_loop vcm_loop loopinp loopinn sump_loop sumn_loop
+         gatep gaten cmfb_loop cmgate loopp loopn khalba_driver
xloadloop vdd 0 ibias_loop vbp_loop vcm_loop 0 vdd sump_loop sumn_loop loopp loopn
+         trim3 trim2 trim1 trim0 driver_load
rloopinp  cmref loopinp 1k
rloopinn  cmref loopinn 1k

* differential loop, broken at the input-pair gates
vprobep   gatep     sump_loop dc 0 ac 0
vproben   gaten     sumn_loop dc 0 ac 0
iprobep   0         gatep     dc 0 ac 0
iproben   0         gaten     dc 0 ac 0

* common-mode loop, broken between the CMFB output and the sink gates
vcmprobe  cmgate    cmfb_loop dc 0 ac 0
icmprobe  0         cmgate    dc 0 ac 0

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

.subckt driver_load vdd vss vbn vbp vcm d db sump sumn dp dn trim3 trim2 trim1 trim0

* feedback DAC
xdac    vdd vss vbn vbp d db sump sumn khalba_dac

* MEMS resonator, dp to sp
rmems   dp    mems1 5k
lmems   mems1 mems2 0.358
cmems   mems2 sp    17.7f
c0mems  dp    sp    2p

* pads and board
cpaddp  dp    vss   1p
cpadsp  sp    vss   1p

* bridge
xbridge vdd vss dp dn sp sn trim3 trim2 trim1 trim0 khalba_cc_array

* sense amplifier and comparator, normal mode, comparator idle
xsense  vdd vss vbn vcm vss sp sn sense_p sense_n sense_p sense_n sense_tail sense_tail khalba_sense
xcomp   vdd vss vss sense_p sense_n vcm vcm comp comp_b khalba_comparator

* top-level routing
cwsump   sump    vss 30f
cwsumn   sumn    vss 30f
cwsensep sense_p vss 40f
cwsensen sense_n vss 40f

.ends

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------

.control
set num_threads=1
save dp dn sump sumn vcm vidd#branch sump_loop sumn_loop gatep gaten cmfb_loop cmgate
+ vprobep#branch vproben#branch vcmprobe#branch

* operating point
op
let cm_error_mv = 1000*((v(dp)+v(dn))/2-v(vcm))

* Tian: T = (Tv Ti - 1) / (Tv + Ti + 2), Tv from the voltage run and Ti from
* the current run
* differential loop, voltage then current injection
alter @vprobep[acmag] = 0.5
alter @vproben[acmag] = 0.5
alter @vproben[acphase] = 180
ac dec 40 10 1g
let vreturn  = v(sump_loop)-v(sumn_loop)
let vforward = v(gatep)-v(gaten)
let dm_tv = -vreturn/vforward
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
alter @iproben[acphase] = 180
ac dec 40 10 1g
let ireturn  = i(vprobep)-i(vproben)
let iforward = 2-ireturn
let dm_ti = ireturn/iforward
let dm_loop = (ac1.dm_tv*dm_ti-1)/(ac1.dm_tv+dm_ti+2)
let dm_db = db(dm_loop)
let dm_phase = 180*cph(dm_loop)/pi
let dc_loop_gain_db = dm_db[0]
let ugf = -1
let dm_phase_ugf = -999
meas ac ugf when dm_db=0 cross=last
meas ac dm_phase_ugf find dm_phase when dm_db=0 cross=last
let ugf_mhz = ugf/1e6
let pm_deg = 180+dm_phase_ugf
alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0

* common-mode loop, voltage then current injection
alter @vcmprobe[acmag] = 1
ac dec 40 10 1g
let vreturn  = v(cmfb_loop)
let vforward = v(cmgate)
let cm_tv = -vreturn/vforward
alter @vcmprobe[acmag] = 0
alter @icmprobe[acmag] = 1
ac dec 40 10 1g
let ireturn  = i(vcmprobe)
let iforward = 1-ireturn
let cm_ti = ireturn/iforward
let cm_loop = (ac3.cm_tv*cm_ti-1)/(ac3.cm_tv+cm_ti+2)
let cm_db = db(cm_loop)
let cm_phase = 180*cph(cm_loop)/pi
let cm_dc_gain_db = cm_db[0]
let cm_ugf = -1
let cm_phase_ugf = -999
meas ac cm_ugf when cm_db=0 cross=last
meas ac cm_phase_ugf find cm_phase when cm_db=0 cross=last
let cm_ugf_mhz = cm_ugf/1e6
let cm_pm_deg = 180+cm_phase_ugf
alter @icmprobe[acmag] = 0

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
echo "pm_deg = $&ac2.pm_deg"
echo "cm_pm_deg = $&ac4.cm_pm_deg"
echo "settle_ns = $&settle_ns"
echo "idd_ua = $&idd_ua"
echo "dc_loop_gain_db = $&ac2.dc_loop_gain_db"
echo "sum_peak_mv = $&sum_peak_mv"
echo "cm_kick_mv = $&cm_kick_mv"
echo "ugf_mhz = $&ac2.ugf_mhz"
echo "cm_dc_gain_db = $&ac4.cm_dc_gain_db"
echo "cm_ugf_mhz = $&ac4.cm_ugf_mhz"
echo "cm_error_mv = $&op1.cm_error_mv"
echo "step_mv = $&step_mv"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
.endc

.end
