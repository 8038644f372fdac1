khalba_retime testbench
* ------------------------------------------------------------------------------
* retime.sp  --  retiming, hold margin, switch drivers and test mode
* ------------------------------------------------------------------------------

* supply, own meters for retime and comparator
vdd    vdd   0     {vdd}
vmeas  vdd   vddr  0
vmeasc vdd   vddc  0

* clock, reset and test mode
* clk rises at 20.5 ns + k 125 ns and falls at 83 ns + k 125 ns
vclk   clk   0     pulse(0 {vdd} 20n 1n 1n 61.5n 125n)
vrst   rst_n 0     pwl(0 0 40n 0 41n {vdd})
vtest  test_en 0   pwl(0 0 1000n 0 1001n {vdd})

* test pattern, changes in the high phase
vprbs  prbs  0     pwl(0n 0 50n 0 51n {vdd} 175n {vdd} 176n 0 300n 0 301n 0 425n 0 426n {vdd}
+ 550n {vdd} 551n {vdd} 675n {vdd} 676n 0 800n 0 801n {vdd} 925n {vdd} 926n 0 1050n 0 1051n {vdd}
+ 1175n {vdd} 1176n {vdd} 1300n {vdd} 1301n 0 1425n 0 1426n 0)

* comparator inputs, half of the differential on each side
* signs by clock: + - - + - + + - + - - +, 50 mV or 2 mV, changed in reset
vcm    cm    0     {vdd/2}
vsp    sp    cm    pwl(0n 25m 100n 25m 101n -1m 225n -1m 226n -25m 350n -25m 351n 1m 475n 1m 476n -1m
+ 600n -1m 601n 25m 725n 25m 726n 1m 850n 1m 851n -25m 975n -25m 976n 25m 1100n 25m 1101n -1m
+ 1225n -1m 1226n -1m 1350n -1m 1351n 25m)
vsn    sn    cm    pwl(0n -25m 100n -25m 101n 1m 225n 1m 226n 25m 350n 25m 351n -1m 475n -1m 476n 1m
+ 600n 1m 601n -25m 725n -25m 726n -1m 850n -1m 851n 25m 975n 25m 976n -25m 1100n -25m 1101n 1m
+ 1225n 1m 1226n 1m 1350n 1m 1351n -25m)
rsp    sp    inp   1k
rsn    sn    inn   1k

xcomp  vddc 0 clkc inp inn cm cm q qb khalba_comparator
xdut   vddr 0 clk rst_n test_en q prbs bit d db clkc khalba_retime

* The DC loop only loads d and db here. Its outputs would move the threshold
* by the pattern's own mean and turn the 2 mV decisions over.
xloop  vdd 0 ibias rst_n d db test_en loop_p loop_n khalba_dc_loop

* DAC and DC loop as the switch load
iref   vdd   ibias 10u
xbias  vdd 0 ibias vbp vcm khalba_bias
xdac   vdd 0 ibias vbp d db outp outn khalba_dac
vop    outp  0     {vdd/2}
von    outn  0     {vdd/2}

.control
set num_threads=1
save v(clk) v(clkc) v(q) v(bit) v(d) v(db) v(prbs) i(vmeas) i(vmeasc)
tran 20p 1470n
let half = 0.5*vecmax(v(clk))

* comparator decisions, sampled 20 ns after each clock
let wrong = 0
foreach k 0 3 5 6 8 11
  let t = 40.5n + 125n*$k
  meas tran qk find v(q) at=$&t
  let wrong = wrong + (qk lt half)
end
foreach k 1 2 4 7 9 10
  let t = 40.5n + 125n*$k
  meas tran qk find v(q) at=$&t
  let wrong = wrong + (qk gt half)
end
echo "decision_errors = $&wrong"

* bit is the decision of the previous clock
let errors = 0
foreach k 1 2 3 4 5 6 7
  let t = 20.5n + 125n*$k - 1n
  meas tran qk find v(q) at=$&t
  let t = 20.5n + 125n*$k + 10n
  meas tran bk find v(bit) at=$&t
  let errors = errors + ((qk gt half) ne (bk gt half))
end
echo "bit_errors = $&errors"

* hold margin, clk to comp, at the clocks that change the decision
let margin = 1
foreach k 1 3 4 5 7 8 9 11
  let t = 20.5n + 125n*$k - 2n
  meas tran th trig v(clk) val=$&half td=$&t rise=1 targ v(q) val=$&half td=$&t cross=1
  let margin = min(margin, th)
end
let margin_ns = 1e9*margin
echo "hold_margin_ns = $&margin_ns"

* clk to d and d to db skew, at the clocks that change d
let delay = 0
let skew = 0
foreach k 2 4 5 6
  let t = 20.5n + 125n*$k - 2n
  meas tran tcd trig v(clk) val=$&half td=$&t rise=1 targ v(d) val=$&half td=$&t cross=1
  meas tran td when v(d)=$&half td=$&t cross=1
  meas tran tdb when v(db)=$&half td=$&t cross=1
  let delay = max(delay, tcd)
  let skew = max(skew, abs(td-tdb))
end
let delay_ns = 1e9*delay
echo "clk_to_d_ns = $&delay_ns"

* DAC edge behind the comparator's decision
* Clocks 4 and 9 decide on 2 mV and clocks 5 and 8 on 50 mV, and at each of
* them both q and d change, so d must come after q.
let lead = 1
foreach k 4 5 8 9
  let t = 20.5n + 125n*$k - 2n
  meas tran tq when v(q)=$&half td=$&t cross=1
  meas tran tdk when v(d)=$&half td=$&t cross=1
  let lead = min(lead, tdk - tq)
end
let lead_ns = 1e9*lead
echo "decision_lead_ns = $&lead_ns"

* comparator clock delay
meas tran tclkc trig v(clk) val=$&half rise=2 targ v(clkc) val=$&half rise=2
let clkc_ns = 1e9*tclkc
echo "clk_to_clkc_ns = $&clkc_ns"

* supply currents over six clocks
meas tran iret avg i(vmeas) from=145.5n to=895.5n
meas tran icmp avg i(vmeasc) from=145.5n to=895.5n
let idd = 1e6*iret
let idd_comp = 1e6*icmp
echo "idd_ua = $&idd"
echo "comparator_idd_ua = $&idd_comp"

* test mode, d follows prbs from each falling edge
let test_errors = 0
foreach k 8 9 10 11
  let t = 83n + 125n*$k - 1n
  meas tran pk find v(prbs) at=$&t
  let t = 83n + 125n*$k + 10n
  meas tran dk find v(d) at=$&t
  let test_errors = test_errors + ((pk gt half) ne (dk gt half))
end
echo "test_errors = $&test_errors"

* skew of the falling-edge transitions
foreach k 8 10
  let t = 83n + 125n*$k - 2n
  meas tran td when v(d)=$&half td=$&t cross=1
  meas tran tdb when v(db)=$&half td=$&t cross=1
  let skew = max(skew, abs(td-tdb))
end
let skew_ns = 1e9*skew
echo "d_db_skew_ns = $&skew_ns"
.endc

.end
