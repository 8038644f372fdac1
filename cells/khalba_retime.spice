* ------------------------------------------------------------------------------
* khalba_retime.spice  --  bit retiming, test mux and DAC switch drivers
* ------------------------------------------------------------------------------

.subckt khalba_retime vdd vss clk rst_n test_en comp prbs bit d db clkc

* ------------------------------------------------------------------------------
* Retiming and test path
* ------------------------------------------------------------------------------

* decision of the previous clock
xbit   clk   comp  vss vss vdd vdd bit          sky130_fd_sc_hd__dfxtp_1

* test bit on the falling edge
xtest  clk   prbs  rst_n vss vss vdd vdd testbit sky130_fd_sc_hd__dfrtn_1

* source select
xsel   bit   testbit test_en vss vss vdd vdd sel  sky130_fd_sc_hd__mux2_1

* ------------------------------------------------------------------------------
* DAC edge delay
* ------------------------------------------------------------------------------

* The comparator samples about 0.7 ns after clk and takes up to 3 ns to
* decide on 2 mV at ss_cold, while the DAC edge used to reach the sense
* output within that time and turn some decisions over. Ten delay cells put
* the edge about 4 to 5 ns after clk, behind the decision, and track the
* comparator's speed over corners. The loop's delay grows by 3 to 4%.
xlate0 sel    vss vss vdd vdd late0 sky130_fd_sc_hd__dlygate4sd3_1
xlate1 late0  vss vss vdd vdd late1 sky130_fd_sc_hd__dlygate4sd3_1
xlate2 late1  vss vss vdd vdd late2 sky130_fd_sc_hd__dlygate4sd3_1
xlate3 late2  vss vss vdd vdd late3 sky130_fd_sc_hd__dlygate4sd3_1
xlate4 late3  vss vss vdd vdd late4 sky130_fd_sc_hd__dlygate4sd3_1
xlate5 late4  vss vss vdd vdd late5 sky130_fd_sc_hd__dlygate4sd3_1
xlate6 late5  vss vss vdd vdd late6 sky130_fd_sc_hd__dlygate4sd3_1
xlate7 late6  vss vss vdd vdd late7 sky130_fd_sc_hd__dlygate4sd3_1
xlate8 late7  vss vss vdd vdd late8 sky130_fd_sc_hd__dlygate4sd3_1
xlate9 late8  vss vss vdd vdd late  sky130_fd_sc_hd__dlygate4sd3_1

* ------------------------------------------------------------------------------
* DAC switch drivers
* ------------------------------------------------------------------------------

* d has two stages and db one, so weak clock inverters are used on both
* paths, which puts the two mid-rail crossings within 25 ps at tt
xdpre  late  vss vss vdd vdd selb  sky130_fd_sc_hd__clkinv_1
xdout  selb  vss vss vdd vdd d     sky130_fd_sc_hd__clkinv_2
xdbout late  vss vss vdd vdd db    sky130_fd_sc_hd__clkinv_1

* ------------------------------------------------------------------------------
* Comparator clock
* ------------------------------------------------------------------------------

* delayed so the flip-flop has taken comp before the comparator can change it
xdelay clk   vss vss vdd vdd clkdel sky130_fd_sc_hd__clkdlybuf4s25_1
xclkc  clkdel vss vss vdd vdd clkc  sky130_fd_sc_hd__clkbuf_2

* wire loads
cwd    d     vss 10f
cwdb   db    vss 10f
cwclk  clkc  vss 10f

.ends
