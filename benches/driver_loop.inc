* ------------------------------------------------------------------------------
* driver_loop.inc  --  driver loop testbench circuit and its loop gains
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
* Operating point hints
* ------------------------------------------------------------------------------

* Without them ngspice steps gmin in every run, which can leave the latch of
* the idle comparator at its metastable point. With them the drawn driver
* alone converges directly at tt and ff_hot. The comparator outputs start
* apart, so that latch settles in one state.
.nodeset v(ibias)=0.67 v(ibias_loop)=0.67
.nodeset v(sump)={vdd/2} v(sumn)={vdd/2} v(sump_loop)={vdd/2} v(sumn_loop)={vdd/2}
.nodeset v(xload.sp)={vdd/2} v(xload.sn)={vdd/2} v(xload.sense_p)={vdd/2} v(xload.sense_n)={vdd/2}
.nodeset v(xloadloop.sp)={vdd/2} v(xloadloop.sn)={vdd/2}
+        v(xloadloop.sense_p)={vdd/2} v(xloadloop.sense_n)={vdd/2}
.nodeset v(xload.comp)={vdd} v(xload.comp_b)=0 v(xloadloop.comp)={vdd} v(xloadloop.comp_b)=0

* ------------------------------------------------------------------------------
* Loop gains
* ------------------------------------------------------------------------------

.control
set num_threads=1
save sump_loop sumn_loop gatep gaten cmfb_loop cmgate vprobep#branch vproben#branch vcmprobe#branch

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
wrdata driver_loop_gain.txt dm_db dm_phase
echo "pm_deg = $&pm_deg"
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
echo "cm_pm_deg = $&cm_pm_deg"
alter @icmprobe[acmag] = 0
.endc
