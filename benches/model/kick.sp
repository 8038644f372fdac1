KHALBA model parameters, comparator kickback on the sense outputs
* ------------------------------------------------------------------------------
* kick.sp  --  sense output disturbance from the comparator's regeneration
* ------------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param code = $TRIM_CODE

* ------------------------------------------------------------------------------
* Supply, clock and code
* ------------------------------------------------------------------------------

vdd    vdd     0 {vdd}
iref   vdd     ibias 10u
vtest  test_en 0 0
vtrim3 trim3   0 {vdd * floor(code/8)}
vtrim2 trim2   0 {vdd * (floor(code/4) - 2*floor(code/8))}
vtrim1 trim1   0 {vdd * (floor(code/2) - 2*floor(code/4))}
vtrim0 trim0   0 {vdd * (code - 2*floor(code/2))}

* 8 MHz, 1 ns edges, 50 ohm driver; rises at 100.5 ns and 225.5 ns
vclk   clk_source 0 pulse(0 {vdd} 100n 1n 1n 61.5n 125n)
rclk   clk_source clk 50

* the retime block's comparator clock
xdelay clk    0 0 vdd vdd clkdel sky130_fd_sc_hd__clkdlybuf4s25_1
xclkc  clkdel 0 0 vdd vdd clkc   sky130_fd_sc_hd__clkbuf_2

* ------------------------------------------------------------------------------
* Sense stage with the bridge, pads and comparator, driver at rest
* ------------------------------------------------------------------------------

* The sense input current holds the output near +5 mV, or -5 mV after the
* sign is turned over, so the comparator decides the same way every clock.
isense sn sp dc 24n

vinp   inp_source 0 {vdd/2}
vinn   inn_source 0 {vdd/2}
rinp   inp_source inp 1k
rinn   inn_source inn 1k

xbias       vdd 0 ibias vbp vcm khalba_bias
xdriver     vdd 0 ibias vbp vcm inp inn sump sumn sump sumn cmfb cmfb dp dn khalba_driver
xdac        vdd 0 ibias vbp 0 vdd sump sumn khalba_dac
xbridge     vdd 0 dp dn sp sn trim3 trim2 trim1 trim0 khalba_cc_array
xsense      vdd 0 ibias vcm test_en sp sn sense_p sense_n sense_p sense_n sense_tail sense_tail
+           khalba_sense
xcomparator vdd 0 clkc sense_p sense_n vcm vcm comp comp_b khalba_comparator

* wire loads as in the top
cw_sump    sump    0 30f
cw_sumn    sumn    0 30f
cw_sense_p sense_p 0 40f
cw_sense_n sense_n 0 40f
cw_clkc    clkc    0 30f
cw_comp    comp    0 20f
cload_comp comp    0 5f

* the SR latch holds with two stable states, so its state is given
.nodeset v(comp)=0 v(comp_b)={vdd}

* resonator with its motional arm open at Cm, so its inner nodes keep
* their DC path, pads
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
save clk sense_p sense_n
tran 50p 260n 0 0.2n
wrdata kick_pos.txt v(clk) v(sense_p) v(sense_n)
alter isense dc = -24n
tran 50p 260n 0 0.2n
wrdata kick_neg.txt v(clk) v(sense_p) v(sense_n)
.endc

.end
