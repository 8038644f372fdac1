KHALBA modulator from rest with a 3-sigma quantizer offset of each sign
* ------------------------------------------------------------------------------
* offset_start.sp  --  weak band-edge input against a quantizer offset
* ------------------------------------------------------------------------------

.csparam  level_db  = -40
.param    tone_hz   = 2.03125e6
.csparam  tone_hz   = 2.03125e6
.csparam  discarded = 50
.csparam  retained  = 100

* 3 sigma of the 2 mV offset budget of sense stage and comparator together
.csparam  offset_v  = 6m

.include $ROOT/benches/modulator.inc

.control
alterparam offset = 0
alterparam amp = $&amp
reset

* offset imposed on one comparator input device alone
* The threshold shift is added to the device's own corner and mismatch value,
* and every run starts again from its operating point.
let nominal = @m.xdut.xcomparator.xinp.msky130_fd_pr__nfet_01v8[delvto]
set nominal = "$&nominal"
save v(bit)
set wr_singlescale
set wr_vecnames
foreach sign 1 -1
  let shifted = $nominal + $sign * offset_v
  alter @m.xdut.xcomparator.xinp.msky130_fd_pr__nfet_01v8[delvto] = $&shifted
  tran 1n $&tstop 0 2n
  let bit = v(bit)
  linearize bit
  wrdata offset_{$sign}.txt bit
end
echo "fs $&fs" > offset.params
echo "vdd $&supply" >> offset.params
echo "tstart $&tstart" >> offset.params
echo "clocks $&clocks" >> offset.params
echo "delay 5e-9" >> offset.params
.endc

.end
