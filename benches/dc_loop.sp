khalba_dc_loop testbench
* ------------------------------------------------------------------------------
* dc_loop.sp  --  DC loop step, reach, settling, hold and start
* ------------------------------------------------------------------------------

.param fs     = 8e6
.param period = {1/fs}
.csparam period_cs = {1/fs}
.csparam supply    = {vdd}

* ------------------------------------------------------------------------------
* Supply, bias, clock and control
* ------------------------------------------------------------------------------

vdd    vdd   0 {vdd}
vmeas  vdd   vddl 0
iref   vdd   ibias 10u
xbias  vdd 0 ibias vbp vcm khalba_bias

* rises at 20.5 ns + k 125 ns, falls at 83.5 ns + k 125 ns
vclk   clk_source 0 pulse(0 {vdd} 20n 1n 1n 61.5n 125n)
rclk   clk_source clk 50

* reset to clock 2, test mode from clock 165
vrst   rst_n 0 pwl(0 0 300n 0 301n {vdd})
vtest  test_en 0 pwl(0 0 {165*period + 30n} 0 {165*period + 31n} {vdd})

* bit level, high in the first run and low in the second
vlevel level 0 dc {vdd}

* test pattern, two clocks high and one low, which a pump left running follows
vpat   pattern 0 pulse(0 {vdd} 23n 1n 1n {2*period - 1n} {3*period})

* DAC switch drive as the retime block makes it
xsel   level pattern test_en 0 0 vdd vdd sel sky130_fd_sc_hd__mux2_1
xdpre  sel  0 0 vdd vdd selb sky130_fd_sc_hd__clkinv_1
xdout  selb 0 0 vdd vdd d    sky130_fd_sc_hd__clkinv_2
xdbout sel  0 0 vdd vdd db   sky130_fd_sc_hd__clkinv_1
cw_d   d    0 20f
cw_db  db   0 20f

* ------------------------------------------------------------------------------
* DC loop into a clocked comparator
* ------------------------------------------------------------------------------

xdut   vddl 0 ibias rst_n d db test_en auxp auxn khalba_dc_loop

* the load comparator decides a fixed 20 mV every clock
vcm    cm   0 {vdd/2}
vinp   inp  cm 10m
vinn   inn  cm -10m
xload  vdd 0 clk inp inn auxp auxn q qb khalba_comparator
cq     q    0 10f
cqb    qb   0 10f

* ------------------------------------------------------------------------------
* Comparator for the threshold searches
* ------------------------------------------------------------------------------

* its offset-loop pair takes the levels that the DC loop reached, around
* mid-rail
vsp    sp   cm 0
vsn    sn   cm 0
rsp    sp   sinp 1k
rsn    sn   sinn 1k
vauxp  sauxp cm 0
vauxn  sauxn cm 0
xsearch vdd 0 clk sinp sinn sauxp sauxn sq sqb khalba_comparator
csq    sq   0 10f
csqb   sqb  0 10f

.control
set num_threads=1
save v(auxp) v(auxn) i(vmeas) v(sq)
let decided = 0.5*supply
set decided = "$&decided"

* ------------------------------------------------------------------------------
* Loop runs: from reset with the bit high, then low, each held in test mode
* ------------------------------------------------------------------------------

* levels 2 ns before the clock edges, where the comparator is about to sample
let tstop = 245*period_cs
let at_start = 2*period_cs + 18.5n
let at_first = 10*period_cs + 18.5n
let at_last = 60*period_cs + 18.5n
let at_reach = 164*period_cs + 18.5n
let at_held = 166*period_cs + 18.5n
let at_end = 244*period_cs + 18.5n
set at_start = "$&at_start"
set at_first = "$&at_first"
set at_last = "$&at_last"
set at_reach = "$&at_reach"
set at_held = "$&at_held"
set at_end = "$&at_end"

tran 1n $&tstop 0 4n
set high_plot = $curplot
let aux = v(auxp) - v(auxn)
meas tran start_v  find aux at=$at_start
meas tran first_v  find aux at=$at_first
meas tran last_v   find aux at=$at_last
meas tran reach_v  find aux at=$at_reach
meas tran held_v   find aux at=$at_held
meas tran end_v    find aux at=$at_end
meas tran idd_mean avg i(vmeas) from=$at_first to=$at_reach
let step_v = (last_v - first_v) / 50
let drift_v = end_v - held_v
let idd_ua = -1e6 * idd_mean
set start_high = "$&start_v"
set step_high = "$&step_v"
set reach_high = "$&reach_v"
set drift_high = "$&drift_v"
set idd_ua = "$&idd_ua"

alter vlevel dc = 0
tran 1n $&tstop 0 4n
set low_plot = $curplot
let aux = v(auxp) - v(auxn)
meas tran start_v  find aux at=$at_start
meas tran first_v  find aux at=$at_first
meas tran last_v   find aux at=$at_last
meas tran reach_v  find aux at=$at_reach
meas tran held_v   find aux at=$at_held
meas tran end_v    find aux at=$at_end
let step_v = (last_v - first_v) / 50
let drift_v = end_v - held_v
set step_low = "$&step_v"
set reach_low = "$&reach_v"
set drift_low = "$&drift_v"

* ------------------------------------------------------------------------------
* Threshold against the offset-loop level, by bisection
* ------------------------------------------------------------------------------

* One clocked decision a run. Fourteen halvings of +-40 mV leave 5 uV. The
* levels are zero, 0.1 V, the two levels reached and the start.
set index = 0
foreach level 0 0.1 $reach_high $reach_low $start_high
  let half = $level / 2
  alter vauxp dc = $&half
  let half = -$level / 2
  alter vauxn dc = $&half
  set low = -40m
  set high = 40m
  set halving = 0
  while $halving < 14
    let middle = 0.5*($low + $high)
    set middle = "$&middle"
    let half = $middle / 2
    alter vsp dc = $&half
    let half = -$middle / 2
    alter vsn dc = $&half
    tran 50p 60n 0 0.5n
    meas tran decision find v(sq) at=58n
    if decision > $decided
      set high = "$middle"
    else
      set low = "$middle"
    end
    let next = $halving + 1
    set halving = "$&next"
  end
  let threshold = 0.5*($low + $high)
  set threshold_$index = "$&threshold"
  let next = $index + 1
  set index = "$&next"
end

* ------------------------------------------------------------------------------
* Figures at the comparator input
* ------------------------------------------------------------------------------

* gain of the offset-loop pair over its first 0.1 V, threshold volts a volt
let gain = ($threshold_1 - $threshold_0) / 0.1
let step_uv     = 1e6 * abs(gain) * max(abs($step_high), abs($step_low))
let step_min_uv = 1e6 * abs(gain) * min(abs($step_high), abs($step_low))

* signed, so a one must raise the threshold and a zero lower it
let reach_high_mv = 1e3 * ($threshold_2 - $threshold_0)
let reach_low_mv  = 1e3 * ($threshold_3 - $threshold_0)
let reach_mv = min(reach_high_mv, -reach_low_mv)
let start_mv = 1e3 * ($threshold_4 - $threshold_0)
let hold_uv  = 1e6 * abs(gain) * max(abs($drift_high), abs($drift_low))

echo "step_uv = $&step_uv"
echo "step_min_uv = $&step_min_uv"
echo "reach_high_mv = $&reach_high_mv"
echo "reach_low_mv = $&reach_low_mv"
echo "reach_mv = $&reach_mv"
echo "start_mv = $&start_mv"
echo "hold_uv = $&hold_uv"
echo "idd_ua = $idd_ua"

* from reset to a threshold shift of 8 mV, the worse direction
let level_v = 8m / abs(gain)
set level_v = "$&level_v"
setplot $high_plot
let below = -$level_v
meas tran cross_high when aux=$&below fall=1 td=301n
set cross_high = "$&cross_high"
setplot $low_plot
let above = $level_v
meas tran cross_low when aux=$&above rise=1 td=301n
let settle_us = 1e6 * (max($cross_high, cross_low) - 301n)
echo "settle_us = $&settle_us"
.endc

.end
