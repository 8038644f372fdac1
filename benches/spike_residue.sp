KHALBA sense residue one clock after a DAC swap, motional arm open
* ------------------------------------------------------------------------------
* spike_residue.sp  --  bridge spike left at the next comparator sample
* ------------------------------------------------------------------------------

* The residual is 1.25% of C0, half the largest trim step of any corner
* (2.45% of C0 at ss_cold, printed as trim_step_pct), so it is the most the
* nearest code leaves before mismatch. C0 is set from the bridge's own net
* capacitance at the corner and code, so the residual is the same at every
* corner. Both signs are run and the worse is the figure.
.param    residual_pct = 1.25
.csparam  residual_pct = 1.25
.param    fs           = 8e6
.csparam  fs           = 8e6
.param    c0           = 2p
.csparam  supply       = {vdd}

* ------------------------------------------------------------------------------
* Supply, reference and clock
* ------------------------------------------------------------------------------

vdd  vdd 0 {vdd}
iref vdd ibias 10u

* 8 MHz clock, 1 ns edges, 50 ohm driver
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n {0.5/fs - 1n} {1/fs})
rclk clk_source clk 50

* static pins, trim set by the search below
vtrim3 trim3   0 0
vtrim2 trim2   0 0
vtrim1 trim1   0 0
vtrim0 trim0   0 0
vtest  test_en 0 0
vrst   rst_n   0 {vdd}
vprbs  prbs    0 0

* inputs at rest, 1 kohm a leg
vmid mid 0 {vdd/2}
rinp mid inp 1k
rinn mid inn 1k

* ------------------------------------------------------------------------------
* Bit pattern
* ------------------------------------------------------------------------------

* The retime block takes the pattern in place of the comparator's decision,
* so the DAC moves at the loop's own edge time. It changes at falling clock
* edges and holds four clocks: the DAC swaps after the rising edges of clocks
* 9, 13, 17 and 21, and the last two swaps are measured.
vpattern pattern_source 0 pulse(0 {vdd} {8.5/fs} 1n 1n {4/fs - 1n} {8/fs})
rpattern pattern_source pattern 1k

* ------------------------------------------------------------------------------
* Blocks, wired as in the top level
* ------------------------------------------------------------------------------

xbias       vdd 0 ibias vbp vcm khalba_bias
xdriver     vdd 0 ibias vbp vcm inp inn sump sumn sump sumn cmfb cmfb dp dn khalba_driver
xdac        vdd 0 ibias vbp dac_d dac_db sump sumn khalba_dac
xbridge     vdd 0 dp dn sp sn trim3 trim2 trim1 trim0 khalba_cc_array
xsense      vdd 0 ibias vcm test_en sp sn sense_p sense_n sense_p sense_n sense_tail sense_tail
+           khalba_sense
xcomparator vdd 0 clkc sense_p sense_n auxp auxn comp comp_b khalba_comparator

* The comparator's SR latch holds through the reset phase and has two stable
* states, so its state is given for the operating point.
.nodeset v(comp)=0 v(comp_b)={vdd}
xretime     vdd 0 clk rst_n test_en pattern prbs bit dac_d dac_db clkc khalba_retime

* The DC loop is left out, and its pair holds the comparator's threshold
* 9 mV off zero instead (0.1 V at a gain near 0.09). Every decision is then a
* one and every kick the same, so the half-difference of the two swaps
* removes them. Sampled on the settled sense output near zero, the slow
* decisions at ss_cold otherwise followed the swap that came during them.
vaux_p aux_hold_p 0 {vdd/2 + 0.05}
vaux_n aux_hold_n 0 {vdd/2 - 0.05}
raux_p aux_hold_p auxp 10k
raux_n aux_hold_n auxn 10k

* wire loads of the top level
cw_sump    sump    0 30f
cw_sumn    sumn    0 30f
cw_sense_p sense_p 0 40f
cw_sense_n sense_n 0 40f
cw_dac_d   dac_d   0 20f
cw_dac_db  dac_db  0 20f
cw_clkc    clkc    0 30f
cw_comp    comp    0 20f
cload_bit  bit     0 5f

* ------------------------------------------------------------------------------
* Off-chip part and pads
* ------------------------------------------------------------------------------

* motional arm open: C0 alone
c0      dp sp {c0}
cpad_dp dp 0  1p
cpad_sp sp 0  1p

* ------------------------------------------------------------------------------
* Bridge probe
* ------------------------------------------------------------------------------

* A copy of the array on the same trim pins, driven differentially at 1 MHz
* with its sense side held at mid-rail, gives the capacitance that C0 must
* match: dn-to-sp less dp-to-sp, less the same difference at sn, whose arms
* the code does not cancel exactly. The drawn array's wiring is included.
vdp_probe dp_probe 0 dc {vdd/2} ac 0.5
vdn_probe dn_probe 0 dc {vdd/2} ac 0.5 180
vsp_probe sp_probe 0 dc {vdd/2}
vsn_probe sn_probe 0 dc {vdd/2}
xbridge_probe vdd 0 dp_probe dn_probe sp_probe sn_probe trim3 trim2 trim1 trim0 khalba_cc_array

.control
set num_threads=1
let period = 1/fs

* ------------------------------------------------------------------------------
* Nearest trim code for a 2 pF part
* ------------------------------------------------------------------------------

* the trim pins are sources, so alter needs no reparse
let bridge_pf = vector(16)
let arm_sn_ff = vector(16)
let code = 0
while code < 16
  let level3 = supply * floor(code/8)
  let level2 = supply * (floor(code/4) - 2*floor(code/8))
  let level1 = supply * (floor(code/2) - 2*floor(code/4))
  let level0 = supply * (code - 2*floor(code/2))
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0
  ac lin 1 1meg 1meg
  let net_pf = -imag(i(vsp_probe) - i(vsn_probe)) / (2*pi*1e6*0.5) * 1e12
  let sn_ff = -imag(i(vsn_probe)) / (2*pi*1e6*0.5) * 1e15
  set net_pf = "$&net_pf"
  set sn_ff = "$&sn_ff"
  destroy
  let bridge_pf[code] = $net_pf
  let arm_sn_ff[code] = $sn_ff
  let code = code + 1
end
let error_pf = abs(bridge_pf - 2)
let best = 0
let code = 1
while code < 16
  if error_pf[code] < error_pf[best]
    let best = code
  end
  let code = code + 1
end
echo "trim_code = $&best"
let sn_arms_ff = arm_sn_ff[best]
echo "sn_arms_ff = $&sn_arms_ff"

* steps of the array at this corner, in percent of its net capacitance
let low = best - 1
let high = best + 1
if best = 0
  let low = 0
end
if best = 15
  let high = 15
end
let trim_step_pct = 100 * (bridge_pf[high] - bridge_pf[low]) / (high - low) / bridge_pf[best]
echo "trim_step_pct = $&trim_step_pct"

let level3 = supply * floor(best/8)
let level2 = supply * (floor(best/4) - 2*floor(best/8))
let level1 = supply * (floor(best/2) - 2*floor(best/4))
let level0 = supply * (best - 2*floor(best/2))
alter vtrim3 dc = $&level3
alter vtrim2 dc = $&level2
alter vtrim1 dc = $&level1
alter vtrim0 dc = $&level0

* ------------------------------------------------------------------------------
* Swaps with C0 above and below the bridge
* ------------------------------------------------------------------------------

* The kit's flip-flop alone at ff_hot kept a one where its D had fallen
* with a 0.5 ns step limit, and took the zero with 0.2 ns, so the run is
* held to 0.2 ns.
let tstop = 22.5*period
save v(sense_p) v(sense_n) v(dac_d) v(clkc) v(comp)
set wr_singlescale
set wr_vecnames
foreach sign 1 -1
  let c0_value = bridge_pf[best] * 1e-12 / (1 - $sign*residual_pct/100)
  alter c0 = $&c0_value
  tran 0.1n $&tstop 0 0.2n
  let sense = v(sense_p) - v(sense_n)
  let d = v(dac_d)
  let clkc = v(clkc)
  let comp = v(comp)
  linearize sense d clkc comp
  wrdata spike_{$sign}.txt sense d clkc comp
  destroy
end
echo "fs $&fs" > spike.params
echo "vdd $&supply" >> spike.params
echo "residual_pct $&residual_pct" >> spike.params
echo "edges 2" >> spike.params
.endc

.end
