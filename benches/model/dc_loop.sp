KHALBA model parameters, DC loop level and time constant
* ------------------------------------------------------------------------------
* dc_loop.sp  --  DC loop level and time constant
* ------------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* ------------------------------------------------------------------------------
* Supply and bit
* ------------------------------------------------------------------------------

vdd    vdd     0 {vdd}
vtest  test_en 0 0

* The DC values set d high for the operating point. The transient starts
* with d low and raises it at 100 ns.
vbit   bit_in  0 dc 0     pwl(0 {vdd} 100n {vdd} 101n 0)
vbitb  bitb_in 0 dc {vdd} pwl(0 0     100n 0     101n {vdd})

* the retime block's output inverters and wire
xdrive_d  bit_in  0 0 vdd vdd dac_d  sky130_fd_sc_hd__clkinv_2
xdrive_db bitb_in 0 0 vdd vdd dac_db sky130_fd_sc_hd__clkinv_1
cw_dac_d  dac_d   0 20f
cw_dac_db dac_db  0 20f

* ------------------------------------------------------------------------------
* DC loop with the comparator's offset-loop pair as load
* ------------------------------------------------------------------------------

xdcloop     vdd 0 dac_d dac_db test_en auxp auxn khalba_dc_loop

* comparator in its reset phase, inputs at mid-rail
vcm         cm   0 {vdd/2}
vclkc       clkc 0 0
xcomparator vdd 0 clkc cm cm auxp auxn comp comp_b khalba_comparator

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
save dac_d auxp auxn

op
let dcl_v = v(auxp) - v(auxn)
print dcl_v

* ten time constants of about 2 us
tran 10n 20u
wrdata dc_loop.txt v(dac_d) v(auxp) v(auxn)
.endc

.end
