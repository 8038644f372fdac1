KHALBA bridge balance, sense response to a common-mode kick on dp and dn
* ------------------------------------------------------------------------------
* bridge_balance.sp  --  common-mode kick into the bridge and sense stage
* ------------------------------------------------------------------------------

.param code      = 2
.param equalise  = 0
.param imbalance = 0
.param kick      = 0.1
.param width     = 500n
.param c0_farad  = 2p
.param probe     = 0

* ------------------------------------------------------------------------------
* Supplies and control
* ------------------------------------------------------------------------------

vdd vdd 0 {vdd}
iref vdd ibias 10u

vtrim3 trim3 0 {vdd * floor(code/8)}
vtrim2 trim2 0 {vdd * (floor(code/4) - 2*floor(code/8))}
vtrim1 trim1 0 {vdd * (floor(code/2) - 2*floor(code/4))}
vtrim0 trim0 0 {vdd * (code - 2*floor(code/2))}
vtest test_en 0 {vdd}
vclkc clkc 0 0

* ------------------------------------------------------------------------------
* Common-mode kick
* ------------------------------------------------------------------------------

* the driver's common-mode step on a DAC edge, same sign on dp and dn and held
* past the next sample, through 100 ohm a side for the driver's output
vkick kick 0 dc {vdd/2} pulse({vdd/2} {vdd/2 + kick} 200n 2n 10n {width} 1u)
rdrive_p kick dp 100
rdrive_n kick dn 100

* ------------------------------------------------------------------------------
* Bridge, part and sense stage
* ------------------------------------------------------------------------------

xbridge vdd 0 dp dn sp sn trim3 trim2 trim1 trim0 khalba_cc_array

* C0 alone, the motional arm left out, set equal to the bridge's Cc_a so that
* the kick reaches sp and sn through equal coupling
c0 dp sp {c0_farad}
cpad_dp dp 0 1p
cpad_sp sp 0 1p

* equalising capacitor on the lighter sense pin, never below 1 fF so that
* neither element is zero
cequal_sp sp 0 {1f + equalise * max(imbalance, 0)}
cequal_sn sn 0 {1f + equalise * max(-imbalance, 0)}

xbias vdd 0 ibias vbp vcm khalba_bias
xsense vdd 0 ibias vcm test_en sp sn sense_p sense_n sense_p sense_n sense_tail sense_tail khalba_sense
xcomparator vdd 0 clkc sense_p sense_n vcm vcm comp comp_b khalba_comparator

* ------------------------------------------------------------------------------
* Ground capacitance probe
* ------------------------------------------------------------------------------

* a second bridge with its terminals held at mid-rail: probe 0 drives sp (with
* its pad), 1 drives sn, 2 drives dn for Cc_a

vprobe_vdd vdd probe_vdd 0
vprobe_vss probe_vss 0 0
vprobe_dp probe_dp 0 {vdd/2}
vprobe_dn probe_dn 0 dc {vdd/2} ac {probe == 2}
vprobe_sp probe_sp 0 dc {vdd/2} ac {probe == 0}
vprobe_sn probe_sn 0 dc {vdd/2} ac {probe == 1}
cprobe_pad probe_sp probe_vss 1p
xprobe probe_vdd probe_vss probe_dp probe_dn probe_sp probe_sn trim3 trim2 trim1 trim0 khalba_cc_array

.control
set num_threads=1
let omega = 2*pi*2.5e6
save v(sense_p) v(sense_n) i(vprobe_vss) i(vprobe_vdd) i(vprobe_sp)
set worst_bias = 0
set worst_imbalance = 0

foreach trim_code 0 2 8 15
  alterparam code = $trim_code
  alterparam equalise = 0

  * sp and sn to ground, sp with its pad, and Cc_a
  alterparam probe = 0
  reset
  ac lin 1 2.5meg 2.5meg
  let value = 1e15 * imag(i(vprobe_vss) - i(vprobe_vdd)) / omega
  set sp_ground = "$&value"
  destroy
  alterparam probe = 1
  reset
  ac lin 1 2.5meg 2.5meg
  let value = 1e15 * imag(i(vprobe_vss) - i(vprobe_vdd)) / omega
  set sn_ground = "$&value"
  destroy
  alterparam probe = 2
  reset
  ac lin 1 2.5meg 2.5meg
  let value = 1e-15 * abs(1e15 * imag(i(vprobe_sp)) / omega)
  set cc_a = "$&value"
  destroy
  let value = $sn_ground - $sp_ground
  set imbalance = "$&value"
  alterparam c0_farad = $cc_a

  * sense step 62.5 ns after the kick
  reset
  tran 0.5n 300n
  let sense = v(sense_p) - v(sense_n)
  meas tran before find sense at=195n
  meas tran after find sense at=262.5n
  let bias_mv = 1e3 * (after - before)
  echo "at code $trim_code: sp $sp_ground fF, sn $sn_ground fF, Cc_a $cc_a F, kick bias $&bias_mv mV"
  let worst = max(abs(bias_mv), $worst_bias)
  set worst_bias = "$&worst"
  let worst = max(abs($imbalance), $worst_imbalance)
  set worst_imbalance = "$&worst"
  destroy

  * code 2 again with the lighter pin made up to the heavier
  if $trim_code = 2
    let farad = 1e-15 * $imbalance
    alterparam imbalance = $&farad
    alterparam equalise = 1
    reset
    tran 0.5n 300n
    let sense = v(sense_p) - v(sense_n)
    meas tran before find sense at=195n
    meas tran after find sense at=262.5n
    let equalised_bias_mv = 1e3 * (after - before)
    echo "equalised_bias_mv = $&equalised_bias_mv"
    destroy
  end
end
echo "imbalance_ff = $worst_imbalance"
echo "kick_bias_mv = $worst_bias"
.endc

.end
