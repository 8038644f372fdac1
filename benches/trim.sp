KHALBA bridge trim, feedthrough at 1.25 fc over codes 0 to 15
* ------------------------------------------------------------------------------
* trim.sp  --  driver, bridge, resonator and sense stage in AC
* ------------------------------------------------------------------------------

.param fs     = 8e6
.param code   = 8
.param motion = 1
.csparam c0_farad = 2e-12
.csparam rm_ohm   = 5e3

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------

vdd vdd 0 {vdd}
iref vdd ibias 10u

vinp inp_source 0 dc {vdd/2} ac 0.5
vinn inn_source 0 dc {vdd/2} ac -0.5
rinp inp_source inp 1k
rinn inn_source inn 1k

vtrim3 trim3 0 {vdd * floor(code/8)}
vtrim2 trim2 0 {vdd * (floor(code/4) - 2*floor(code/8))}
vtrim1 trim1 0 {vdd * (floor(code/2) - 2*floor(code/4))}
vtrim0 trim0 0 {vdd * (code - 2*floor(code/2))}
vtest test_en 0 0
vclkc clkc 0 0
vd dac_d 0 {vdd}
vdb dac_db 0 0

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

xbias vdd 0 ibias vbp vcm khalba_bias
xdriver vdd 0 ibias vbp vcm inp inn sump sumn sump sumn cmfb cmfb dp dn khalba_driver
xdac vdd 0 ibias vbp dac_d dac_db sump sumn khalba_dac
xbridge vdd 0 dp dn sp sn trim3 trim2 trim1 trim0 khalba_cc_array

* ammeters between the bridge nodes and the sense inputs
vsense_p sp sp_in 0
vsense_n sn sn_in 0
xsense vdd 0 ibias vcm test_en sp_in sn_in sense_p sense_n sense_p sense_n sense_tail sense_tail khalba_sense
xcomparator vdd 0 clkc sense_p sense_n vcm vcm comp comp_b khalba_comparator

* The comparator's SR latch holds through the reset phase and has two stable
* states, so its state is given for the operating point.
.nodeset v(comp)=0 v(comp_b)={vdd}

* ------------------------------------------------------------------------------
* Off-chip resonator and pads
* ------------------------------------------------------------------------------

* motion = 0 opens the motional arm, leaving C0 alone against the bridge. The
* arm is opened at Cm, because a series resistance of 5e12 ohm left its two
* inner nodes with no DC path and sent the operating point to ngspice's
* transient fallback.
rm dp mems1 5k
lm mems1 mems2 0.358
cm mems2 sp {17.7f * motion}
c0 dp sp 2p
cpad_dp dp 0 1p
cpad_sp sp 0 1p

* ------------------------------------------------------------------------------
* Ground capacitance probes
* ------------------------------------------------------------------------------

* Two more bridges on the same trim code, every terminal held at mid-rail.
* The first drives sp, with its pad, the second sn, and the current that
* reaches vss and vdd is that pin's capacitance to ground. They share only
* the supply and trim sources with the bench above, so one AC run serves all.
vprobe_sp_vdd vdd probe_sp_vdd 0
vprobe_sp_vss probe_sp_vss 0 0
vprobe_sp_dp probe_sp_dp 0 {vdd/2}
vprobe_sp_dn probe_sp_dn 0 {vdd/2}
vprobe_sp_sp probe_sp_sp 0 dc {vdd/2} ac 1
vprobe_sp_sn probe_sp_sn 0 dc {vdd/2} ac 0
cprobe_sp_pad probe_sp_sp probe_sp_vss 1p
xprobe_sp probe_sp_vdd probe_sp_vss probe_sp_dp probe_sp_dn probe_sp_sp probe_sp_sn
+ trim3 trim2 trim1 trim0 khalba_cc_array

vprobe_sn_vdd vdd probe_sn_vdd 0
vprobe_sn_vss probe_sn_vss 0 0
vprobe_sn_dp probe_sn_dp 0 {vdd/2}
vprobe_sn_dn probe_sn_dn 0 {vdd/2}
vprobe_sn_sp probe_sn_sp 0 dc {vdd/2} ac 0
vprobe_sn_sn probe_sn_sn 0 dc {vdd/2} ac 1
cprobe_sn_pad probe_sn_sp probe_sn_vss 1p
xprobe_sn probe_sn_vdd probe_sn_vss probe_sn_dp probe_sn_dn probe_sn_sp probe_sn_sn
+ trim3 trim2 trim1 trim0 khalba_cc_array

.control
set num_threads=1
let frequency = 2.5e6
let omega = 2*pi*frequency

* residual C0 - Cc_a at every code, motional arm open
alterparam motion = 1e-9
let residual = vector(16)
let best = 0
let code = 0
while code < 16
  alterparam code = $&code
  reset
  ac lin 1 2.5meg 2.5meg
  let y = 2 * (i(vsense_p) - i(vsense_n)) / (v(dp) - v(dn))
  let residual[code] = 100 * imag(y) / (omega * c0_farad)
  destroy
  if abs(residual[code]) < abs(residual[best])
    let best = code
  end
  let code = code + 1
end
print residual

* feedthrough at the nearest code, motional arm in
alterparam motion = 1
alterparam code = $&best
reset
ac lin 1 2.5meg 2.5meg
let y = 2 * (i(vsense_p) - i(vsense_n)) / (v(dp) - v(dn))
let feedthrough_db = 20 * log10(abs(y) * rm_ohm)
let residual_pct = residual[best]
echo "code = $&best"
echo "residual_pct = $&residual_pct"
echo "feedthrough_db = $&feedthrough_db"

* range of C0 left before the code reaches 0 or 15
let range_low_pct = residual[0]
let range_high_pct = -residual[15]
echo "range_low_pct = $&range_low_pct"
echo "range_high_pct = $&range_high_pct"

* sp and sn to ground at the nearest code, sp with its pad
let sp_ground_ff = 1e15 * imag(i(vprobe_sp_vss) - i(vprobe_sp_vdd)) / omega
let sn_ground_ff = 1e15 * imag(i(vprobe_sn_vss) - i(vprobe_sn_vdd)) / omega
let balance_ff = abs(sp_ground_ff - sn_ground_ff)
echo "sp_ground_ff = $&sp_ground_ff"
echo "sn_ground_ff = $&sn_ground_ff"
echo "balance_ff = $&balance_ff"
.endc

.end
