KHALBA model timing, DAC step from a clock edge to the driver and sense outputs
* ------------------------------------------------------------------------------
* step.sp  --  clock to driver and sense outputs, motional arm open
* ------------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param code = $TRIM_CODE

* tight truncation-error limit, so the long maximum step still follows the
* delay cells and the DAC edge
.option trtol = 1

* ------------------------------------------------------------------------------
* Supply, clock and code
* ------------------------------------------------------------------------------

vdd    vdd     0 {vdd}
iref   vdd     ibias 10u
vtest  test_en 0 0
vprbs  prbs    0 0
vtrim3 trim3   0 {vdd * floor(code/8)}
vtrim2 trim2   0 {vdd * (floor(code/4) - 2*floor(code/8))}
vtrim1 trim1   0 {vdd * (floor(code/2) - 2*floor(code/4))}
vtrim0 trim0   0 {vdd * (code - 2*floor(code/2))}

* 8 MHz, 1 ns edges, 50 ohm driver; rises at 20.5 ns + k 125 ns
vclk   clk_source 0 pulse(0 {vdd} 20n 1n 1n 61.5n 125n)
rclk   clk_source clk 50

* The DC loop is held in reset at mid-range, so its output moves nothing.
vrst   rst_n   0 0

* The decision into the retime block rises at 330 ns and falls at 580 ns,
* both in the reset phase, so the DAC rises after the clock at 395.5 ns and
* falls after the one at 645.5 ns.
vcomp  comp    0 pwl(0 0 330n 0 331n {vdd} 580n {vdd} 581n 0)

* ------------------------------------------------------------------------------
* Front end as in the top level, comparator in its reset phase
* ------------------------------------------------------------------------------

* The comparator loads the sense outputs but is not clocked, so its kick is
* left out here and in the model's run.
vinp   inp_source 0 {vdd/2}
vinn   inn_source 0 {vdd/2}
rinp   inp_source inp 1k
rinn   inn_source inn 1k

xbias       vdd 0 ibias vbp vcm khalba_bias
xdriver     vdd 0 ibias vbp vcm inp inn sump sumn sump sumn cmfb cmfb dp dn khalba_driver
xdac        vdd 0 ibias vbp dac_d dac_db dacp dacn khalba_dac
xbridge     vdd 0 dp dn sp sn trim3 trim2 trim1 trim0 khalba_cc_array
xsense      vdd 0 ibias vcm test_en sp sn sense_p sense_n sense_p sense_n sense_tail sense_tail
+           khalba_sense
xcomparator vdd 0 0 sense_p sense_n auxp auxn comp_out comp_b khalba_comparator

* the SR latch holds with two stable states, so its state is given
.nodeset v(comp_out)=0 v(comp_b)={vdd}
xdcloop     vdd 0 ibias rst_n dac_d dac_db test_en auxp auxn khalba_dc_loop
xretime     vdd 0 clk rst_n test_en comp prbs bit dac_d dac_db clkc khalba_retime

* DAC current meters into the summing nodes
vdacp       dacp sump 0
vdacn       dacn sumn 0

* wire loads as in the top level
cw_sump    sump    0 30f
cw_sumn    sumn    0 30f
cw_sense_p sense_p 0 40f
cw_sense_n sense_n 0 40f
cw_dac_d   dac_d   0 20f
cw_dac_db  dac_db  0 20f
cw_clkc    clkc    0 30f
cw_comp    comp_out 0 20f
cload_clkc clkc    0 5f
cload_bit  bit     0 5f

* ------------------------------------------------------------------------------
* Resonator with its motional arm open at Cm, so its inner nodes keep
* their DC path, pads
* ------------------------------------------------------------------------------

rm      dp    mems1 5k
lm      mems1 mems2 0.358
cm      mems2 sp    17.7e-24
c0      dp    sp    2p
cpad_dp dp    0     1p
cpad_sp sp    0     1p

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
save clk dp dn sense_p sense_n vdacp#branch vdacn#branch
tran 50p 800n 0 0.2n
wrdata dac_step.txt v(clk) v(dp) v(dn) v(sense_p) v(sense_n) i(vdacp) i(vdacn)

* At the trim code the sense output after a DAC edge is a few mV. With C0
* 10% above the trim the bridge's residual carries the step to the sense
* output. Both pads lose the 0.2 pF that C0 gains, so the driver's load and
* the sense input's capacitance, whose pole with Rs is about 6 ns, stay as
* they were.
let c0_high_f = 2.2p
print c0_high_f
alter c0 = 2.2p
alter cpad_dp = 0.8p
alter cpad_sp = 0.8p
tran 50p 800n 0 0.2n
wrdata dac_step_c0.txt v(clk) v(dp) v(dn) v(sense_p) v(sense_n) i(vdacp) i(vdacn)
.endc

.end
