* ------------------------------------------------------------------------------
* modulator_run.inc  --  one modulator run, samples for the post-processor
* ------------------------------------------------------------------------------

.control
alterparam offset = 0
alterparam amp = $&amp
reset
save v(bit) v(comp) v(xdut.clkc) v(xdut.sense_p) v(xdut.sense_n) v(xdut.auxp) v(xdut.auxn) i(vdd)
tran 1n $&tstop 0 2n
meas tran idd_mean avg i(vdd) from=$&tstart to=$&tstop
let idd_ua = -1e6 * idd_mean
echo "idd_ua = $&idd_ua"

* samples for the post-processor
let sense = v(xdut.sense_p) - v(xdut.sense_n)
let clkc = v(xdut.clkc)
let aux = v(xdut.auxp) - v(xdut.auxn)
linearize sense bit comp clkc aux
set wr_singlescale
set wr_vecnames
wrdata modulator.txt sense bit comp clkc aux
echo "fs $&fs" > modulator.params
echo "fin $&fin" >> modulator.params
echo "vdd $&supply" >> modulator.params
echo "tstart $&tstart" >> modulator.params
echo "clocks $&clocks" >> modulator.params
echo "delay 5e-9" >> modulator.params
.endc
