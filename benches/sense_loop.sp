khalba_sense loop, transimpedance and start-up testbench
* ------------------------------------------------------------------------------
* sense_loop.sp  --  sense amplifier loop gain, residue and start-up
* ------------------------------------------------------------------------------

* The include runs the normal-mode loop gains first and prints pm_deg and
* cm_pm_deg.
.include $ROOT/benches/sense_loop.inc

* ------------------------------------------------------------------------------
* Start-up copy
* ------------------------------------------------------------------------------

* Supply and reference ramp together from 0 V, so every node of this copy
* starts discharged. The bridge is tied to ground to give no charge kick.
* This copy stays out of the include. Unpowered in every operating point, it
* is held only by leakage, and it sent the loop-gain runs of the drawn block
* to ngspice's transient operating point.
vramp     vdd_ramp 0          pwl(0 0 1u {vdd})
iref_ramp vdd_ramp ibias_ramp pwl(0 0 1u 10u)
xbias_ramp  vdd_ramp 0 ibias_ramp vbp_ramp vcm_ramp khalba_bias
xsense_ramp vdd_ramp 0 ibias_ramp vcm_ramp 0 sp_ramp sn_ramp outp_ramp outn_ramp outp_ramp outn_ramp
+           tail_ramp tail_ramp khalba_sense
csp_ramp    sp_ramp   0  5p
csn_ramp    sn_ramp   0  5p
cload_pr    outp_ramp 0  30f
cload_nr    outn_ramp 0  30f

.control
set num_threads=1
save v(vdd) v(outp) v(outn) i(vblock) v(outp_ramp) v(outn_ramp) v(vcm_ramp) v(clkc) v(vcm)

* ------------------------------------------------------------------------------
* Transient: quiescent current, start-up and residue
* ------------------------------------------------------------------------------

tran 0.5n 3.65u 0 1n
set tran_plot = $curplot

meas tran idd_avg avg i(vblock) from=2.5u to=3.5u
let idd_ua = idd_avg*1e6
echo "idd_ua = $&idd_ua"

* start-up: last time either output is 50 mV or more from vcm
let error_p = abs(v(outp_ramp) - v(vcm_ramp))
let error_n = abs(v(outn_ramp) - v(vcm_ramp))
let error_max = (error_p + error_n + abs(error_p - error_n))/2
meas tran settle when error_max=0.05 fall=last
let startup_us = settle*1e6
echo "startup_us = $&startup_us"

* residue at the comparator's next sample, one clock period after the step
let sense = v(outp) - v(outn)
let clock_half = {$tran_plot}.v(vdd)[0]/2
meas tran sample when v(clkc)=$&clock_half rise=1 td=3.6u
meas tran sense_max max sense from=3.5u to=$&sample
meas tran sense_min min sense from=3.5u to=$&sample
meas tran sense_late find sense at=$&sample
set sample_at = $&sample
let sense_peak = sense_max
if abs(sense_min) > abs(sense_max)
  let sense_peak = sense_min
end
let residue_pct = 100*abs(sense_late/sense_peak)
let residue_peak_mv = sense_peak*1e3
echo "residue_peak_mv = $&residue_peak_mv"
echo "residue_pct = $&residue_pct"

* output common mode at rest, eight clock periods
let cm_deviation = (v(outp) + v(outn))/2 - v(vcm)
meas tran cm_offset avg cm_deviation from=2.5u to=3.5u
let cm_error_mv = abs(cm_offset)*1e3
echo "cm_error_mv = $&cm_error_mv"

* The resonator adds its own current, about 9 mV at 125 ns at tt, to the
* spike. A rerun with the motional arm opened gives the spike alone.
alter rmotion r=1e12
tran 0.5n 3.65u 3.4u 1n
let spike = v(outp) - v(outn)
meas tran spike_max max spike from=3.5u to=$sample_at
meas tran spike_min min spike from=3.5u to=$sample_at
meas tran spike_late find spike at=$sample_at
let spike_peak = spike_max
if abs(spike_min) > abs(spike_max)
  let spike_peak = spike_min
end
let spike_residue_pct = 100*abs(spike_late/spike_peak)
echo "spike_residue_pct = $&spike_residue_pct"
alter rmotion r=5k

* ------------------------------------------------------------------------------
* Closed-loop transimpedance
* ------------------------------------------------------------------------------

alter iin acmag=1
ac dec 20 10k 1g
let zt = abs(v(outp) - v(outn))
meas ac zt_low find zt at=100k
let zt_corner = zt_low/sqrt(2)
meas ac f_corner when zt=zt_corner fall=last
let rfcf_ns = 1e9/(2*pi*f_corner)
let rf_kohm = zt_low/1e3
echo "rf_kohm = $&rf_kohm"
echo "rfcf_ns = $&rfcf_ns"
alter iin acmag=0

* ------------------------------------------------------------------------------
* Differential loop gain, test mode
* ------------------------------------------------------------------------------

* The injection phases set by the normal-mode runs in the include still hold.
let test_level = {$tran_plot}.v(vdd)[0]
alter vtest_probe dc=$&test_level
alter vinject_p acmag=0.5
alter vinject_n acmag=0.5
ac dec 20 10k 1g
let v_run1 = v(fbp) - v(fbn)
let i_run1 = (i(vinject_p) - i(vinject_n))/2
set first_run = $curplot
alter vinject_p acmag=0
alter vinject_n acmag=0
alter iinject_p acmag=1
alter iinject_n acmag=1
ac dec 20 10k 1g
let v_run2 = v(fbp) - v(fbn)
let i_run2 = (i(vinject_p) - i(vinject_n))/2
let tian = 2*({$first_run}.i_run1*v_run2 - {$first_run}.v_run1*i_run2)
+          + {$first_run}.v_run1 + i_run2
let loop = -1/(1 - 1/tian)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac f_unity when loop_db=0 fall=last
meas ac ph_unity find loop_deg at=f_unity
let ph_unity = ph_unity - 360*floor((loop_deg[0] + 180)/360)
let pm_test_deg = 180 + ph_unity
let pm_test_deg = pm_test_deg - 360*floor((pm_test_deg + 180)/360)
echo "pm_test_deg = $&pm_test_deg"
alter iinject_p acmag=0
alter iinject_n acmag=0

* ------------------------------------------------------------------------------
* Closed-loop transimpedance, test mode
* ------------------------------------------------------------------------------

let test_level = {$tran_plot}.v(vdd)[0]
alter vtest dc=$&test_level
alter iin acmag=1
ac dec 20 10k 1g
let zt = abs(v(outp) - v(outn))
meas ac zt_low find zt at=10k
let zt_corner = zt_low/sqrt(2)
meas ac f_corner when zt=zt_corner fall=last
let rfcf_test_ns = 1e9/(2*pi*f_corner)
let rf_test_kohm = zt_low/1e3
echo "rf_test_kohm = $&rf_test_kohm"
echo "rfcf_test_ns = $&rfcf_test_ns"
.endc

.end
