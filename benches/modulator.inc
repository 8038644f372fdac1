* ------------------------------------------------------------------------------
* modulator.inc  --  whole modulator on transistors, shared body
* ------------------------------------------------------------------------------

.include $ROOT/cells/khalba.spice

.param fs      = 8e6
.param fin     = {tone_hz}
.param amp     = 0.25
.param offset  = 0
.param code    = 8
.param motion  = 1
.csparam supply = {vdd}

* KLU cuts the whole-modulator transients by about a quarter
.option klu

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

vdd vdd 0 {vdd}
iref vdd ibias 10u

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* 1 kohm source per leg, sine around mid-rail
vinp inp_source 0 dc {vdd/2 + offset/2} ac 0.5 sin({vdd/2 + offset/2} {amp/2} {fin} 0 0 0)
vinn inn_source 0 dc {vdd/2 - offset/2} ac -0.5 sin({vdd/2 - offset/2} {-amp/2} {fin} 0 0 0)
rinp inp_source inp 1k
rinn inn_source inn 1k

* 8 MHz clock, 1 ns edges, 50 ohm driver
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n {0.5/fs - 1n} {1/fs})
rclk clk_source clk 50

* reset over the first two clocks, so the DC loop starts from mid-range
vrst rst_n 0 pwl(0 0 {2.25/fs} 0 {2.25/fs + 1n} {vdd})

* static pins
vtrim3 trim3 0 {vdd * floor(code/8)}
vtrim2 trim2 0 {vdd * (floor(code/4) - 2*floor(code/8))}
vtrim1 trim1 0 {vdd * (floor(code/2) - 2*floor(code/4))}
vtrim0 trim0 0 {vdd * (code - 2*floor(code/2))}
vtest test_en 0 0
vprbs prbs 0 0

* ------------------------------------------------------------------------------
* Off-chip resonator and pads
* ------------------------------------------------------------------------------

* motion = 0 opens the motional arm for the trim search, at Cm, because a
* series resistance of 5e12 ohm left the arm's inner nodes with no DC path
rm dp mems1 5k
lm mems1 mems2 0.358
cm mems2 sp {17.7f * motion}
c0 dp sp 2p
cpad_dp dp 0 1p
cpad_sp sp 0 1p

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

xdut vdd 0 inp inn ibias clk dp sp trim3 trim2 trim1 trim0 test_en rst_n prbs comp bit khalba
cload_comp comp 0 5f

* The comparator's SR latch holds through the reset phase and has two stable
* states, so its state is given for the operating point.
.nodeset v(comp)=0 v(xdut.comp_b)={vdd}
cload_bit bit 0 5f

* full-scale replica: the DAC cell at the corner into mid-rail, on its own supply
vdd_replica vdd_replica 0 {vdd}
iref_replica vdd_replica ibias_replica 10u
xbias_replica vdd_replica 0 ibias_replica vbp_replica vcm_replica khalba_bias
vd_replica d_replica 0 {vdd}
vdb_replica db_replica 0 0
xdac_replica vdd_replica 0 ibias_replica vbp_replica d_replica db_replica dacp_replica dacn_replica khalba_dac
vdacp_replica dacp_replica 0 {vdd/2}
vdacn_replica dacn_replica 0 {vdd/2}

.control
set num_threads=1
let fs = 8e6
let fin = tone_hz
let period = 1/fs
let clocks = retained
let tstart = discarded*period
let tstop = (discarded + retained)*period

* nearest trim code
* Searched with the motional arm open, so the code nearest C0 is taken rather
* than one that also cancels the motional current at 1.25 fc.
alterparam motion = 1e-9
set best = 0
set best_mag = 1e9
let code = 0
while code < 16
  alterparam code = $&code
  reset
  ac lin 1 2.5meg 2.5meg
  let mag = abs(v(xdut.sense_p) - v(xdut.sense_n))
  set mag = "$&mag"
  destroy
  if $mag < $best_mag
    set best_mag = "$mag"
    set best = "$&code"
  end
  let code = code + 1
end
echo "trim_code = $best"

* full scale at this corner
* Full scale is the input whose current into the summing nodes equals the
* DAC's. A DC offset on the inputs gives each leg's resistance to its summing
* node, 1 kohm source included, and the replica gives the DAC current.
* The summing nodes are probed because they sit a few mV off mid-rail with
* the DAC's static current on them.
alterparam motion = 1
alterparam code = $best
alterparam offset = 0.1
reset
op
let leg_p = (v(inp_source) - v(xdut.sump)) * 1k / (v(inp_source) - v(inp))
let leg_n = (v(inn_source) - v(xdut.sumn)) * 1k / (v(inn_source) - v(inn))
let dac_ua = 1e6 * (i(vdacp_replica) - i(vdacn_replica)) / 2
let fullscale_v = dac_ua * 1e-6 * (leg_p + leg_n)
let amp = fullscale_v * 10^(level_db/20)
let leg_kohm = (leg_p + leg_n) / 2e3
echo "leg_kohm = $&leg_kohm"
echo "dac_ua = $&dac_ua"
echo "fullscale_v = $&fullscale_v"
.endc
