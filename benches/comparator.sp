khalba_comparator testbench
* ------------------------------------------------------------------------------
* comparator.sp  --  comparator delay, current, offset and kickback
* ------------------------------------------------------------------------------

.param vstep = 1m
.param vofs  = 0
.param vaux  = 0

* supply and clock
vdd  vdd  0 {vdd}
vclk clkc 0 pulse(0 {vdd} 20n 1n 1n 61.5n 125n)

* inputs
* the sign of vstep flips in every reset phase, so q toggles each clock
vcm  cm   0 {vdd/2}
vsp  sp   cm pulse({vofs/2+vstep/2} {vofs/2-vstep/2} 100n 1n 1n 124n 250n)
vsn  sn   cm pulse({-vofs/2-vstep/2} {-vofs/2+vstep/2} 100n 1n 1n 124n 250n)
rsp  sp   inp 1k
rsn  sn   inn 1k

* offset-loop inputs around mid-rail, as the DC loop's divider gives them
vauxp auxp cm {vaux/2}
vauxn auxn cm {-vaux/2}

xdut vdd 0 clkc inp inn auxp auxn q qb khalba_comparator

* flip-flop input and wire
cq  q  0 10f
cqb qb 0 10f

.control
set num_threads=1
save v(clkc) v(inp) v(inn) v(sp) v(sn) v(q) v(qb) i(vdd)

* offset by bisection, one decision per run
* The search state is kept in variables because every tran opens a new plot.
* It runs again with 200 mV on the offset-loop pair for that pair's gain.
alterparam vstep = 0
foreach aux 0 0.2
  alterparam vaux = $aux
  set low = -40m
  set high = 40m
  set step = 0
  while $step < 15
    let mid = 0.5*($low+$high)
    alterparam vofs = $&mid
    reset
    tran 10p 60n
    meas tran qmid find v(q) at=58n
    let half = 0.5*vecmax(v(clkc))
    let mid = 0.5*($low+$high)
    if qmid > half
      set high = "$&mid"
    else
      set low = "$&mid"
    end
    let next = $step + 1
    set step = "$&next"
  end
  if $aux = 0
    set threshold = "$low"
    set threshold_high = "$high"
  end
end
let threshold = 0.5*($threshold+$threshold_high)
let offset = 1e3*threshold
echo "offset_mv = $&offset"

* threshold shift per volt on the offset-loop pair
let shifted = 0.5*($low+$high)
let aux_gain = (threshold - shifted)/0.2
echo "aux_gain = $&aux_gain"

* 1 mV either side of this sample's threshold, sign flipped every clock
alterparam vofs = $&threshold
alterparam vaux = 0
alterparam vstep = 1m
reset
tran 10p 520n
let half = 0.5*vecmax(v(clkc))

* decisions
meas tran q1 find v(q) at=140n
meas tran q2 find v(q) at=265n
meas tran q3 find v(q) at=390n
meas tran q4 find v(q) at=515n
let right = (q1 gt half) + (q2 lt half) + (q3 gt half) + (q4 lt half)
echo "decisions_right = $&right"

* delay, worse of a falling and a rising q
meas tran tfall trig v(clkc) val=$&half rise=2 targ v(q) val=$&half fall=1 td=140n
meas tran trise trig v(clkc) val=$&half rise=3 targ v(q) val=$&half rise=1 td=265n
let delay = 1e9*max(tfall, trise)
echo "delay_ns = $&delay"

* supply current
meas tran iavg avg i(vdd) from=20n to=520n
let idd = -1e6*iavg
echo "idd_ua = $&idd"

* kickback against the undisturbed source
let kick = abs((v(inp)-v(inn))-(v(sp)-v(sn)))
let kick_mv = 1e3*vecmax(kick)
echo "kickback_mv = $&kick_mv"
let kickcm = abs(0.5*(v(inp)+v(inn))-0.5*(v(sp)+v(sn)))
let kickcm_mv = 1e3*vecmax(kickcm)
echo "kickback_cm_mv = $&kickcm_mv"
.endc

.end
