KHALBA noise estimate from .noise, loop open, DAC held
* ------------------------------------------------------------------------------
* noise.sp  --  in-band noise of the open signal path
* ------------------------------------------------------------------------------

.param code   = 8
.param motion = 1
.param offset = 0

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

vdd  vdd 0     {vdd}
iref vdd ibias 10u

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* One differential source, so .noise has a single input to refer to. The two
* controlled halves are noiseless and stand outside the part, ahead of the
* 1 kohm source resistance of each leg.
vdiff diff       0   dc {offset} ac 1
vmid  mid        0   {vdd/2}
einp  inp_source mid diff 0  0.5
einn  inn_source mid diff 0 -0.5
rinp  inp_source inp 1k
rinn  inn_source inn 1k

* static pins
vtrim3 trim3   0 {vdd * floor(code/8)}
vtrim2 trim2   0 {vdd * (floor(code/4) - 2*floor(code/8))}
vtrim1 trim1   0 {vdd * (floor(code/2) - 2*floor(code/4))}
vtrim0 trim0   0 {vdd * (code - 2*floor(code/2))}
vtest  test_en 0 0

* DAC held at d = 1, comparator held in precharge
vdac_d  dac_d  0 {vdd}
vdac_db dac_db 0 0
vclkc   clkc   0 0

* ------------------------------------------------------------------------------
* Off-chip resonator and pads
* ------------------------------------------------------------------------------

* motion = 0 opens the motional arm for the trim search, at Cm, so the
* arm's inner nodes keep their DC path
rm      dp    mems1 5k
lm      mems1 mems2 0.358
cm      mems2 sp    {17.7f * motion}
c0      dp    sp    2p
cpad_dp dp    0     1p
cpad_sp sp    0     1p

* ------------------------------------------------------------------------------
* Signal path, as in khalba
* ------------------------------------------------------------------------------

xbias       vdd 0 ibias vbp vcm khalba_bias
xdriver     vdd 0 ibias vbp vcm inp inn sump sumn sump sumn cmfb cmfb dp dn khalba_driver
xdac        vdd 0 ibias vbp dac_d dac_db sump sumn khalba_dac
xbridge     vdd 0 dp dn sp sn trim3 trim2 trim1 trim0 khalba_cc_array
xsense      vdd 0 ibias vcm test_en sp sn sense_p sense_n sense_p sense_n sense_tail sense_tail khalba_sense
xcomparator vdd 0 clkc sense_p sense_n vcm vcm comp comp_b khalba_comparator

* wire loads of the top level
cw_sump    sump    0 30f
cw_sumn    sumn    0 30f
cw_sense_p sense_p 0 40f
cw_sense_n sense_n 0 40f
cw_dac_d   dac_d   0 20f
cw_dac_db  dac_db  0 20f
cw_clkc    clkc    0 30f
cw_comp    comp    0 20f

* ------------------------------------------------------------------------------
* Full-scale replica
* ------------------------------------------------------------------------------

* the DAC cell at the corner into mid-rail, on its own supply
vdd_replica   vdd_replica   0 {vdd}
iref_replica  vdd_replica   ibias_replica 10u
xbias_replica vdd_replica 0 ibias_replica vbp_replica vcm_replica khalba_bias
vd_replica    d_replica     0 {vdd}
vdb_replica   db_replica    0 0
xdac_replica  vdd_replica 0 ibias_replica vbp_replica d_replica db_replica dacp_replica dacn_replica khalba_dac
vdacp_replica dacp_replica  0 {vdd/2}
vdacn_replica dacn_replica  0 {vdd/2}

* KLU has no .noise in ngspice, so the sparse solver is named here.
.option sparse

.control
set num_threads=1
let fc = 2e6
let band = 62.5e3

* ------------------------------------------------------------------------------
* Nearest trim code
* ------------------------------------------------------------------------------

* motional arm open, as in the modulator bench
alterparam motion = 1e-9
set best = 0
set best_mag = 1e9
let code = 0
while code < 16
  alterparam code = $&code
  reset
  ac lin 1 2.5meg 2.5meg
  let mag = abs(v(sense_p) - v(sense_n))
  set mag = "$&mag"
  destroy
  if $mag < $best_mag
    set best_mag = "$mag"
    set best = "$&code"
  end
  let code = code + 1
end
echo "trim_code = $best"

* ------------------------------------------------------------------------------
* Full scale at this corner
* ------------------------------------------------------------------------------

* The input whose current into the summing nodes equals the DAC's, from each
* leg's resistance (1 kohm source included) and the replica's current.
alterparam motion = 1
alterparam code = $best
alterparam offset = 0.1
reset
op
let leg_p = (v(inp_source) - v(sump)) * 1k / (v(inp_source) - v(inp))
let leg_n = (v(inn_source) - v(sumn)) * 1k / (v(inn_source) - v(inn))
let dac_ua = 1e6 * (i(vdacp_replica) - i(vdacn_replica)) / 2
let fullscale_v = dac_ua * 1e-6 * (leg_p + leg_n)
set fullscale = "$&fullscale_v"
echo "fullscale_v = $&fullscale_v"
destroy

* ------------------------------------------------------------------------------
* Gain at fc
* ------------------------------------------------------------------------------

alterparam offset = 0
reset
ac lin 1 $&fc $&fc
let gain = abs(v(sense_p) - v(sense_n))
set gain_fc = "$&gain"
echo "gain_fc = $&gain"

* ------------------------------------------------------------------------------
* Noise over the channel
* ------------------------------------------------------------------------------

* The last argument keeps each device's own spectrum in the plot.
let f_low = fc - band/2
let f_high = fc + band/2
noise v(sense_p, sense_n) vdiff lin 501 $&f_low $&f_high 1

* ngspice's own totals come out nan on a band this narrow, because its
* power-law step between points overflows. The spectra are written instead,
* and scripts/noise.py integrates them.
setplot noise1
set filetype=binary
write noise.raw
echo "gain_fc $gain_fc" > noise.params
echo "fullscale_v $fullscale" >> noise.params
.endc

.end
