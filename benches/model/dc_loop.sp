KHALBA model parameters, DC loop start, step and reach
* ------------------------------------------------------------------------------
* dc_loop.sp  --  DC loop start, step and reach
* ------------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param fs     = 8e6
.param period = {1/fs}
.csparam period_cs = {1/fs}

* ------------------------------------------------------------------------------
* Supply, bias, clock and control
* ------------------------------------------------------------------------------

vdd    vdd   0 {vdd}
iref   vdd   ibias 10u
xbias  vdd 0 ibias vbp vcm khalba_bias
vtest  test_en 0 0

* rises at 20.5 ns + k 125 ns
vclk   clk_source 0 pulse(0 {vdd} 20n 1n 1n 61.5n 125n)
rclk   clk_source clk 50

* reset to clock 2
vrst   rst_n 0 pwl(0 0 300n 0 301n {vdd})

* bit level, high in the first run and low in the second
vbit   bit_in 0 dc {vdd}

* the retime block's output stages and wire
xdpre  bit_in 0 0 vdd vdd bitb   sky130_fd_sc_hd__clkinv_1
xdout  bitb   0 0 vdd vdd dac_d  sky130_fd_sc_hd__clkinv_2
xdbout bit_in 0 0 vdd vdd dac_db sky130_fd_sc_hd__clkinv_1
cw_dac_d  dac_d  0 20f
cw_dac_db dac_db 0 20f

* ------------------------------------------------------------------------------
* DC loop with the comparator's offset-loop pair as load
* ------------------------------------------------------------------------------

xdcloop     vdd 0 ibias rst_n dac_d dac_db test_en auxp auxn khalba_dc_loop

* the comparator decides a fixed 20 mV every clock
vcm         cm   0 {vdd/2}
vinp        inp  cm 10m
vinn        inn  cm -10m
xcomparator vdd 0 clk inp inn auxp auxn comp comp_b khalba_comparator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk auxp auxn

* 165 clocks from reset with the bit high, then with it low
let tstop = 165*period_cs
tran 1n $&tstop 0 4n
let aux = v(auxp) - v(auxn)
wrdata dc_loop_high.txt v(clk) aux

alter vbit dc = 0
tran 1n $&tstop 0 4n
let aux = v(auxp) - v(auxn)
wrdata dc_loop_low.txt v(clk) aux
.endc

.end
