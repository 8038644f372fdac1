* ------------------------------------------------------------------------------
* modulator_run.inc  --  one modulator run, samples for the post-processor
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Offset-loop gain replicas
* ------------------------------------------------------------------------------

* Two copies of the comparator alone, on their own supply, with +0.1 V and
* -0.1 V on the offset-loop pair, decide on a slow input ramp during the
* modulator run. Their thresholds give that pair's gain at the corner for the
* wrong-decision count. A bisection would need an operating point of the whole
* modulator for every decision, about 20 s each at tt. Their clock has the
* modulator's edges, so it adds no time steps. The common modes are set from
* the modulator's operating point.
.param rep_aux    = 0.1
.csparam rep_aux  = 0.1
.param rep_span   = 50m
.param rep_stop   = 40u
.param rep_in_cm  = 0.9
.param rep_aux_cm = 0.9

vdd_rep    vdd_rep        0 {vdd}
vclk_rep   clk_rep_source 0 pulse(0 {vdd} 0 1n 1n {0.5/fs - 1n} {1/fs})
rclk_rep   clk_rep_source clkc_rep 50
vinp_rep   inp_rep_source 0 pwl(0 {rep_in_cm - rep_span/4} {rep_stop} {rep_in_cm + rep_span/4})
vinn_rep   inn_rep_source 0 pwl(0 {rep_in_cm + rep_span/4} {rep_stop} {rep_in_cm - rep_span/4})
vauxp_rep  aux_high 0 {rep_aux_cm + rep_aux/2}
vauxn_rep  aux_low  0 {rep_aux_cm - rep_aux/2}

* positive and negative auxiliary input, each behind its own resistors so
* that neither kicks the other's inputs
rinp_pos   inp_rep_source inp_pos 1k
rinn_pos   inn_rep_source inn_pos 1k
rauxp_pos  aux_high auxp_pos 1k
rauxn_pos  aux_low  auxn_pos 1k
xcomparator_pos vdd_rep 0 clkc_rep inp_pos inn_pos auxp_pos auxn_pos q_pos qb_pos khalba_comparator
rinp_neg   inp_rep_source inp_neg 1k
rinn_neg   inn_rep_source inn_neg 1k
rauxp_neg  aux_low  auxp_neg 1k
rauxn_neg  aux_high auxn_neg 1k
xcomparator_neg vdd_rep 0 clkc_rep inp_neg inn_neg auxp_neg auxn_neg q_neg qb_neg khalba_comparator
cq_pos     q_pos  0 10f
cqb_pos    qb_pos 0 10f
cq_neg     q_neg  0 10f
cqb_neg    qb_neg 0 10f

.control
* common modes from the operating point of modulator.inc
let rep_in_cm = (v(xdut.sense_p) + v(xdut.sense_n)) / 2
let rep_aux_cm = (v(xdut.auxp) + v(xdut.auxn)) / 2
alterparam rep_in_cm = $&rep_in_cm
alterparam rep_aux_cm = $&rep_aux_cm
alterparam rep_stop = $&tstop

* ------------------------------------------------------------------------------
* Modulator run
* ------------------------------------------------------------------------------

alterparam offset = 0
alterparam amp = $&amp
reset
save v(bit) v(comp) v(xdut.clkc) v(xdut.sense_p) v(xdut.sense_n) v(xdut.auxp) v(xdut.auxn) i(vdd)
save v(clkc_rep) v(inp_rep_source) v(inn_rep_source) v(q_pos) v(q_neg)
tran 1n $&tstop 0 2n
meas tran idd_mean avg i(vdd) from=$&tstart to=$&tstop
let idd_ua = -1e6 * idd_mean
echo "idd_ua = $&idd_ua"

* samples for the post-processor
let sense = v(xdut.sense_p) - v(xdut.sense_n)
let clkc = v(xdut.clkc)
let aux = v(xdut.auxp) - v(xdut.auxn)
let rep_in = v(inp_rep_source) - v(inn_rep_source)
linearize sense bit comp clkc aux clkc_rep rep_in q_pos q_neg
set wr_singlescale
set wr_vecnames
wrdata modulator.txt sense bit comp clkc aux clkc_rep rep_in q_pos q_neg
echo "fs $&fs" > modulator.params
echo "fin $&fin" >> modulator.params
echo "vdd $&supply" >> modulator.params
echo "tstart $&tstart" >> modulator.params
echo "clocks $&clocks" >> modulator.params
echo "delay 5e-9" >> modulator.params
echo "rep_aux $&rep_aux" >> modulator.params
.endc
