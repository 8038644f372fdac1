KHALBA model parameters, comparator threshold and retime timing
* ------------------------------------------------------------------------------
* decision.sp  --  comparator offset, aux gain, delays and DAC edges
* ------------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* The delay cells and the DAC edge need short steps only while they switch.
* A tight truncation-error limit gives them with a long maximum step. Each
* DAC edge then lies within 70 ps of a run with a 20 ps fixed step at tt.
.option trtol = 1

* ------------------------------------------------------------------------------
* Supply, clock and control
* ------------------------------------------------------------------------------

vdd    vdd        0 {vdd}
iref   vdd        ibias 10u

* 8 MHz, 1 ns edges, 50 ohm driver; rises at 20.5 ns + k 125 ns, falls at
* 83 ns + k 125 ns
vclk   clk_source 0 pulse(0 {vdd} 20n 1n 1n 61.5n 125n)
rclk   clk_source clk 50
vrst   rst_n      0 pwl(0 0 40n 0 41n {vdd})

* test mode from 540 ns, PRBS high across the falling edge at 583 ns only
vtest  test_en    0 pwl(0 0 540n 0 541n {vdd})
vprbs  prbs       0 pwl(0 0 560n 0 561n {vdd} 620n {vdd} 621n 0)

* ------------------------------------------------------------------------------
* Comparator inputs
* ------------------------------------------------------------------------------

* A DC offset, set by the searches, plus a 5 mV pattern that is zero for
* the first clock and then - + - - for the clocks at 145.5 ns onwards. Each
* change falls in the reset phase.
vcm    cm     0      {vdd/2}
voffp  offp   cm     dc 0
voffn  offn   cm     dc 0
vpatp  sp     offp   pwl(0 0 100n 0 101n -2.5m 225n -2.5m 226n 2.5m 350n 2.5m 351n -2.5m)
vpatn  sn     offn   pwl(0 0 100n 0 101n 2.5m 225n 2.5m 226n -2.5m 350n -2.5m 351n 2.5m)
rsp    sp     inp    1k
rsn    sn     inn    1k
cw_inp inp    0      40f
cw_inn inn    0      40f

* offset-loop inputs around mid-rail
vauxp  auxp   cm     dc 0
vauxn  auxn   cm     dc 0

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

xcomparator vdd 0 clkc inp inn auxp auxn comp comp_b khalba_comparator
xretime     vdd 0 clk rst_n test_en comp prbs bit dac_d dac_db clkc khalba_retime

* the DC loop loads d and db only; its outputs stay off the comparator
xdcloop     vdd 0 ibias rst_n dac_d dac_db test_en loop_p loop_n khalba_dc_loop

* DAC into summing nodes held at mid-rail, which read its currents
xbias       vdd 0 ibias vbp vcm_bias khalba_bias
xdac        vdd 0 ibias vbp dac_d dac_db sump sumn khalba_dac
vsump       sump 0 {vdd/2}
vsumn       sumn 0 {vdd/2}

cw_dac_d    dac_d  0 20f
cw_dac_db   dac_db 0 20f
cw_clkc     clkc   0 30f
cw_comp     comp   0 20f
cload_comp  comp   0 5f
cload_bit   bit    0 5f

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
save vdd clk clkc comp dac_d prbs vsump#branch vsumn#branch

* ------------------------------------------------------------------------------
* Threshold by bisection, one clocked decision a run
* ------------------------------------------------------------------------------

* Each search opens with the decisions at both ends of +-40 mV, so that the
* script can check the bracket and read the sign. Ten halvings then leave
* 78 uV. Search 1 repeats search 0 with 0.2 V on the offset-loop pair. Sources
* are changed with alter, because alterparam and reset parse the kit's cell
* library again on every run.
set search = 0
foreach aux 0 0.2
  let level = $aux / 2
  alter vauxp dc = $&level
  let level = -$aux / 2
  alter vauxn dc = $&level

  * bracket ends
  set low = -40m
  set high = 40m
  let level = $low / 2
  alter voffp dc = $&level
  let level = -$low / 2
  alter voffn dc = $&level
  tran 50p 40n 0 0.5n
  let last = length(v(comp)) - 1
  let q_low = v(comp)[last] - 0.5*v(vdd)[last]
  set q_low = "$&q_low"
  let level = $high / 2
  alter voffp dc = $&level
  let level = -$high / 2
  alter voffn dc = $&level
  tran 50p 40n 0 0.5n
  let last = length(v(comp)) - 1
  let q_high = v(comp)[last] - 0.5*v(vdd)[last]
  set q_high = "$&q_high"

  * halvings
  set step = 0
  while $step < 10
    let middle = 0.5*($low + $high)
    set middle = "$&middle"
    let level = $middle / 2
    alter voffp dc = $&level
    let level = -$middle / 2
    alter voffn dc = $&level
    tran 50p 40n 0 0.5n
    let last = length(v(comp)) - 1
    let q_middle = v(comp)[last] - 0.5*v(vdd)[last]
    if q_middle * $q_high > 0
      set high = "$middle"
    else
      set low = "$middle"
    end
    let next = $step + 1
    set step = "$&next"
  end

  let cmp_aux_$search = $aux
  let cmp_q_low_$search = $q_low
  let cmp_q_high_$search = $q_high
  let cmp_low_$search = $low
  let cmp_high_$search = $high
  print cmp_aux_$search cmp_q_low_$search cmp_q_high_$search cmp_low_$search cmp_high_$search
  if $aux = 0
    set threshold_low = "$low"
    set threshold_high = "$high"
  end
  set search = 1
end

* ------------------------------------------------------------------------------
* Timing about the threshold, then test mode
* ------------------------------------------------------------------------------

let level = 0.25*($threshold_low + $threshold_high)
alter voffp dc = $&level
let level = -0.25*($threshold_low + $threshold_high)
alter voffn dc = $&level
alter vauxp dc = 0
alter vauxn dc = 0
tran 50p 730n 0 0.5n
wrdata decision.txt v(clk) v(clkc) v(comp) v(dac_d) v(prbs) i(vsump) i(vsumn)
.endc

.end
