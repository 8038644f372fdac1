KHALBA sense amplifier and comparator offset
* ------------------------------------------------------------------------------
* sense_offset.sp  --  sense and comparator offset at the comparator input
* ------------------------------------------------------------------------------

.param iofs = 0

* ------------------------------------------------------------------------------
* Supply, bias and clock
* ------------------------------------------------------------------------------

vdd vdd 0 {vdd}
iref vdd ibias 10u
xbias vdd 0 ibias vbp vcm khalba_bias

* first rising edge at 20 ns, delayed and buffered as in the retime block
vclock     clock  0 pulse(0 {vdd} 20n 1n 1n 61.5n 125n)
xclk_delay clock  0 0 vdd vdd clkdel sky130_fd_sc_hd__clkdlybuf4s25_1
xclk_buf   clkdel 0 0 vdd vdd clkc   sky130_fd_sc_hd__clkbuf_2
cw_clkc    clkc   0 30f

* ------------------------------------------------------------------------------
* Sense amplifier and comparator
* ------------------------------------------------------------------------------

* The inputs see the bridge as 5 pF a side and have no DC path but Rf, so a
* DC current into sp and out of sn moves the sense output by Rf times it.
csp sp 0 5p
csn sn 0 5p
iinject_p 0  sp dc {iofs/2}
iinject_n sn 0  dc {iofs/2}

xsense vdd 0 ibias vcm 0 sp sn outp outn outp outn tail_control tail_control khalba_sense
cw_outp outp 0 40f
cw_outn outn 0 40f

xcomparator vdd 0 clkc outp outn vcm vcm q qb khalba_comparator
cq  q  0 10f
cqb qb 0 10f

* The comparator's SR latch holds through the reset phase and has two stable
* states, so its state is given for the operating point. The first
* decision overwrites the latch.
.nodeset v(q)=0 v(qb)={vdd}

.control
set num_threads=1
save v(outp) v(outn) v(vcm) v(clkc) v(q)

* ------------------------------------------------------------------------------
* Sense output with no input
* ------------------------------------------------------------------------------

tran 0.1n 40n
meas tran rest_p find v(outp) at=18n
meas tran rest_n find v(outn) at=18n
meas tran rest_cm find v(vcm) at=18n
let rest_mv = 1e3*(rest_p - rest_n)
let cm_error_mv = 1e3*abs((rest_p + rest_n)/2 - rest_cm)
set rest_out = "$&rest_mv"
set rest_cm_error = "$&cm_error_mv"

* ------------------------------------------------------------------------------
* Trip current by bisection, one decision per run
* ------------------------------------------------------------------------------

* +/-300 nA covers +/-30 mV at Rf; the state is kept in variables because
* every tran opens a new plot
set low = -300n
set high = 300n
set step = 0
while $step < 11
  let mid = 0.5*($low+$high)
  alterparam iofs = $&mid
  reset
  tran 0.1n 40n
  meas tran qmid find v(q) at=38n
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

* ------------------------------------------------------------------------------
* Sense output at the trip current
* ------------------------------------------------------------------------------

let threshold = 0.5*($low+$high)
set trip = "$&threshold"
alterparam iofs = $trip
reset
tran 0.1n 40n
meas tran trip_p find v(outp) at=18n
meas tran trip_n find v(outn) at=18n
let trip_mv = 1e3*(trip_p - trip_n)

* The offset referred to the comparator input is what the sense output holds
* with no input, less what it holds at the trip point.
let offset_mv = $rest_out - trip_mv
let trip_na = 1e9*$trip
echo "trip_na = $&trip_na"
echo "rest_mv = $rest_out"
echo "rest_cm_error_mv = $rest_cm_error"

* An amplifier stuck at a rail, or a trip current at the end of the search
* range, gives no offset. Report it as a large one so that the row fails.
let trip_abs = abs($trip)
if trip_abs > 290n
  let offset_mv = 1e3
end
if $rest_cm_error > 100
  let offset_mv = 1e3
end
echo "offset_mv = $&offset_mv"
.endc

.end
