KHALBA model parameters, driver and sense stage responses
* ------------------------------------------------------------------------------
* frontend.sp  --  driver, sense stage and DAC responses
* ------------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param code = $TRIM_CODE

* tight truncation-error limit, so the long maximum step still follows the
* driver's edges
.option trtol = 1

* ------------------------------------------------------------------------------
* Supplies and static pins
* ------------------------------------------------------------------------------

vdd    vdd     0 {vdd}
iref   vdd     ibias 10u

vtrim3 trim3   0 {vdd * floor(code/8)}
vtrim2 trim2   0 {vdd * (floor(code/4) - 2*floor(code/8))}
vtrim1 trim1   0 {vdd * (floor(code/2) - 2*floor(code/4))}
vtrim0 trim0   0 {vdd * (code - 2*floor(code/2))}
vtest  test_en 0 0

* DAC bit through the retime block's own output inverters: d is high for
* the operating point and falls at 100 ns and rises at 300 ns in the step
vbit   bit_in  0 pulse(0 {vdd} 100n 1n 1n 199n 1)
vbitb  bitb_in 0 pulse({vdd} 0 100n 1n 1n 199n 1)
xdrive_d  bit_in  0 0 vdd vdd dac_d  sky130_fd_sc_hd__clkinv_2
xdrive_db bitb_in 0 0 vdd vdd dac_db sky130_fd_sc_hd__clkinv_1

* comparator idle in its reset phase
vclkc  clkc    0 0

* ------------------------------------------------------------------------------
* Input legs and test currents
* ------------------------------------------------------------------------------

* 1 kohm source per leg at mid-rail; the offset is set for the leg resistance
vinp   inp_source 0 {vdd/2}
vinn   inn_source 0 {vdd/2}
rinp   inp_source inp 1k
rinn   inn_source inn 1k

* differential injections, +i into the P node and -i into the N node
ixdrv  sumn    sump dc 0 ac 0
ixsns  sn      sp   dc 0 ac 0

* sense step source, idle until its pulse is set, with a meter into sp
isstep sn      sstep pulse(0 0 1 1n 1n 1 2)
vsstep sstep   sp   0

* ------------------------------------------------------------------------------
* Blocks as in the top level
* ------------------------------------------------------------------------------

xbias       vdd 0 ibias vbp vcm khalba_bias
xdriver     vdd 0 ibias vbp vcm inp inn sump sumn sump sumn cmfb cmfb dp dn khalba_driver
xdac        vdd 0 ibias vbp dac_d dac_db dacp dacn khalba_dac

* DAC current meters into the summing nodes
vdacp       dacp sump 0
vdacn       dacn sumn 0
xbridge     vdd 0 dp dn sp sn trim3 trim2 trim1 trim0 khalba_cc_array
xsense      vdd 0 ibias vcm test_en sp sn sense_p sense_n sense_p sense_n sense_tail sense_tail
+           khalba_sense
xcomparator vdd 0 clkc sense_p sense_n auxp auxn comp comp_b khalba_comparator
xdcloop     vdd 0 ibias 0 dac_d dac_db test_en auxp auxn khalba_dc_loop

cw_sump    sump    0 30f
cw_sumn    sumn    0 30f
cw_sense_p sense_p 0 40f
cw_sense_n sense_n 0 40f
cw_dac_d   dac_d   0 20f
cw_dac_db  dac_db  0 20f
cw_clkc    clkc    0 30f
cw_comp    comp    0 20f
cload_comp comp    0 5f

* the SR latch holds with two stable states, so its state is given
.nodeset v(comp)=0 v(comp_b)={vdd}

* ------------------------------------------------------------------------------
* Resonator and pads
* ------------------------------------------------------------------------------

* the motional arm is opened for the sense runs
rm      dp    mems1 5k
lm      mems1 mems2 0.358
cm      mems2 sp    17.7f
c0      dp    sp    2p
cpad_dp dp    0     1p
cpad_sp sp    0     1p

.control
set num_threads=1
set numdgt=15
save dp dn sp sn sump sumn sense_p sense_n inp inn inp_source inn_source vdd dac_d
+    vdacp#branch vdacn#branch vsstep#branch
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* DAC current and input legs
* ------------------------------------------------------------------------------

op
let dac_a = (i(vdacp) - i(vdacn)) / 2
print dac_a
let vdd_level = v(vdd)
print vdd_level
set vdd_level = "$&vdd_level"
let mid = v(vdd) / 2
let source_p = mid + 0.05
let source_n = mid - 0.05
set mid = "$&mid"
set source_p = "$&source_p"
set source_n = "$&source_n"
alter vinp dc = $source_p
alter vinn dc = $source_n
op
let leg_p_ohm = (v(inp_source) - v(sump)) * 1k / (v(inp_source) - v(inp))
let leg_n_ohm = (v(inn_source) - v(sumn)) * 1k / (v(inn_source) - v(inn))
print leg_p_ohm leg_n_ohm
alter vinp dc = $mid
alter vinn dc = $mid

* ------------------------------------------------------------------------------
* Driver, motional arm in
* ------------------------------------------------------------------------------

* full DAC steps down and up
tran 0.5n 500n
wrdata step.txt v(dac_d) v(dp) v(dn) i(vdacp) i(vdacn)

* differential current into the summing nodes
alter ixdrv acmag = 1
ac lin 1 10k 10k
let drv_f_0 = real(frequency)
let drv_re_0 = real(v(dp) - v(dn))
let drv_im_0 = imag(v(dp) - v(dn))
print drv_f_0 drv_re_0 drv_im_0
ac oct 1 4meg 16meg
let drive = v(dp) - v(dn)
let drv_f_1 = real(frequency[0])
let drv_re_1 = real(drive[0])
let drv_im_1 = imag(drive[0])
let drv_f_2 = real(frequency[1])
let drv_re_2 = real(drive[1])
let drv_im_2 = imag(drive[1])
let drv_f_3 = real(frequency[2])
let drv_re_3 = real(drive[2])
let drv_im_3 = imag(drive[2])
print drv_f_1 drv_re_1 drv_im_1 drv_f_2 drv_re_2 drv_im_2 drv_f_3 drv_re_3 drv_im_3
alter ixdrv acmag = 0

* ------------------------------------------------------------------------------
* Sense stage, motional arm open, normal then test mode
* ------------------------------------------------------------------------------

* differential current into sp and sn
* the arm is opened at Cm, so its inner nodes keep their DC path
alter cm = 17.7e-24
alter ixsns acmag = 1
ac lin 1 10k 10k
let sns_f_0 = real(frequency)
let sns_re_0 = real(v(sense_p) - v(sense_n))
let sns_im_0 = imag(v(sense_p) - v(sense_n))
print sns_f_0 sns_re_0 sns_im_0
ac oct 1 2meg 16meg
let sense = v(sense_p) - v(sense_n)
let input = v(sp)
let sns_f_rin = real(frequency[0])
let sns_rin_re = real(input[0])
let sns_rin_im = imag(input[0])
let sns_f_1 = real(frequency[1])
let sns_re_1 = real(sense[1])
let sns_im_1 = imag(sense[1])
let sns_f_2 = real(frequency[2])
let sns_re_2 = real(sense[2])
let sns_im_2 = imag(sense[2])
let sns_f_3 = real(frequency[3])
let sns_re_3 = real(sense[3])
let sns_im_3 = imag(sense[3])
print sns_f_rin sns_rin_re sns_rin_im
print sns_f_1 sns_re_1 sns_im_1 sns_f_2 sns_re_2 sns_im_2 sns_f_3 sns_re_3 sns_im_3

* output swing for DC inputs to +-20 uA, walked out from zero
alter ixsns acmag = 0
dc ixsns 0 20u 0.5u
wrdata clip_pos.txt v(sense_p) v(sense_n)
dc ixsns 0 -20u -0.5u
wrdata clip_neg.txt v(sense_p) v(sense_n)

* 1 uA step into sp and out of sn from 100 ns to 300 ns
alter @isstep[pulse] = [ 0 1u 100n 1n 1n 199n 1 ]
tran 0.2n 400n
wrdata sense_step.txt v(sense_p) v(sense_n) i(vsstep)
alter @isstep[pulse] = [ 0 0 1 1n 1n 1 2 ]

* test mode, four times Rf
alter vtest dc = $vdd_level
alter ixsns acmag = 1
ac lin 1 10k 10k
let tst_f_0 = real(frequency)
let tst_re_0 = real(v(sense_p) - v(sense_n))
let tst_im_0 = imag(v(sense_p) - v(sense_n))
print tst_f_0 tst_re_0 tst_im_0
ac oct 1 4meg 16meg
let sense = v(sense_p) - v(sense_n)
let tst_f_1 = real(frequency[0])
let tst_re_1 = real(sense[0])
let tst_im_1 = imag(sense[0])
let tst_f_2 = real(frequency[1])
let tst_re_2 = real(sense[1])
let tst_im_2 = imag(sense[1])
let tst_f_3 = real(frequency[2])
let tst_re_3 = real(sense[2])
let tst_im_3 = imag(sense[2])
print tst_f_1 tst_re_1 tst_im_1 tst_f_2 tst_re_2 tst_im_2 tst_f_3 tst_re_3 tst_im_3
.endc

.end
