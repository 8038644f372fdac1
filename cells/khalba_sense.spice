* ------------------------------------------------------------------------------
* khalba_sense.spice  --  fully differential transimpedance sense amplifier
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Amplifier core
* ------------------------------------------------------------------------------

.subckt khalba_sense_core vdd vss vbn vcm inp inn outp outn tail_drive tail_gate

* input pair
* lvt for headroom at a 0.85 V input, 96 um2 a side for 0.8 mV of pair sigma
xinput_p first_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=2 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
xinput_n first_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=2 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32

* tail
* 20 uA fixed, four units of the 5 uA reference, and 10 uA from the CMFB
* amplifier. Trimming the tail rather than the loads keeps the CMFB devices
* out of the offset.
xtail tail vbn       vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=16.58 ps=24.87
xtrim tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=8  l=1 nf=4 ad=1.16 as=1.74 pd=9.16  ps=13.74

* loads
* 15 uA each from a local copy of one tail unit, so they track the tail over
* the corners. L = 4 keeps their offset low, W/L = 18 their headroom at ff_hot.
xload_p first_p load_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=75.6 l=4 nf=9 ad=10.96 as=13.40 pd=77.78 ps=95.07
xload_n first_n load_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=75.6 l=4 nf=9 ad=10.96 as=13.40 pd=77.78 ps=95.07

* load reference
* the lvt nfet at vcm puts the unit at the tail's drain voltage
xload_diode load_gate load_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xload_copy  load_gate vcm load_tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xload_unit  load_tail vbn vss vss       sky130_fd_pr__nfet_01v8     w=4  l=1      ad=1.16 as=1.16 pd=8.58  ps=8.58

* output stage
* short lvt pfet for 250 uS at 20 uA, to keep the second pole high
xdrive_p outp first_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xdrive_n outn first_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
* 20 uA sinks
xsink_p outp vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=16.58 ps=24.87
xsink_n outn vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=16.58 ps=24.87

* Miller compensation
* 5 kohm puts the zero in the left half plane
xzero_p first_p zero_p vss sky130_fd_pr__res_high_po w=0.35 l=4
xzero_n first_n zero_n vss sky130_fd_pr__res_high_po w=0.35 l=4
* 0.11 pF puts the GBW near 420 MHz. With less GBW the loop rings long enough
* to leave more than 5 % of a bridge spike one clock period later.
xmiller_p zero_p outp sky130_fd_pr__cap_mim_m3_1 w=7.27 l=7.27
xmiller_n zero_n outn sky130_fd_pr__cap_mim_m3_1 w=7.27 l=7.27

* output common-mode sense
* 200 kohm a side, bypassed by 100 fF to keep the sense pole out of the CM loop
xsense_p outp cm_sense vss sky130_fd_pr__res_high_po w=0.35 l=200
xsense_n outn cm_sense vss sky130_fd_pr__res_high_po w=0.35 l=200
xbypass_p cm_sense outp sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xbypass_n cm_sense outn sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9

* CMFB amplifier
* Two nmos pairs share 5 uA sources from the load reference, which fold what
* they leave into nfet diodes, so tail_drive carries 2.5 uA at balance. The
* fast pair is degenerated to set the CM loop near 9 MHz. The slow pair adds
* three times its gain below 0.2 MHz for static accuracy, through an RC
* filter on its gate that keeps its phase out of the crossover.
xcm_fold_a  tail_drive  load_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xcm_fold_b  cm_ref      load_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
xcm_diode   tail_drive  tail_drive vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_diode  cm_ref      cm_ref     vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fast pair, 1.25 uA tails
xfast_tail_a fast_a vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfast_tail_b fast_b vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdegenerate  fast_a fast_b vss sky130_fd_pr__res_high_po w=0.35 l=120
xfast_sense  tail_drive cm_sense fast_a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfast_ref    cm_ref     vcm      fast_b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* slow pair, 2.5 uA tail
xslow_tail  slow_source vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xslow_sense tail_drive cm_slow slow_source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslow_ref   cm_ref     vcm     slow_source vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslow_res   cm_sense cm_slow vss sky130_fd_pr__res_high_po w=0.35 l=400
xslow_cap   cm_slow  vss     sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* start-up
* From a cold supply ramp the pair can stay off with both outputs low, a state
* the CMFB loop cannot leave. Both CMFB pairs then put all their current on
* the reference side, which leaves cm_ref almost none of its fold current.
* start_up rises, start_b falls and the pull-ups lift both amplifier inputs
* until the pair conducts. In operation the copy sinks about three times the
* pull of xstart_pull.
xstart_copy  start_up cm_ref    vss vss sky130_fd_pr__nfet_01v8     w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_pull  start_up load_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstart_inv   start_b  start_up  vss vss sky130_fd_pr__nfet_01v8     w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_load  start_b  load_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* standard pfet, so leakage into the inputs stays negligible when off
xpull_p      inp      start_b   vdd vdd sky130_fd_pr__pfet_01v8     w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull_n      inn      start_b   vdd vdd sky130_fd_pr__pfet_01v8     w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58


.ends khalba_sense_core

* ------------------------------------------------------------------------------
* Feedback network
* ------------------------------------------------------------------------------

.subckt khalba_sense_feedback vdd vss test_en sp sn inp inn fbp fbn

* input resistors
* 1.2 kohm against about 5 pF of bridge gives the loop zero near 27 MHz
xseries_p sp inp vss sky130_fd_pr__res_high_po w=1.41 l=4
xseries_n sn inn vss sky130_fd_pr__res_high_po w=1.41 l=4

* feedback resistors
* outn feeds the sp side, so current into sp raises outp
xfeed_p fbn tap_p vss sky130_fd_pr__res_high_po w=0.35 l=100
xtest_p tap_p inp vss sky130_fd_pr__res_high_po w=0.35 l=300
xfeed_n fbp tap_n vss sky130_fd_pr__res_high_po w=0.35 l=100
xtest_n tap_n inn vss sky130_fd_pr__res_high_po w=0.35 l=300

* feedback capacitors
* 200 fF, trimmed for a measured 18 ns corner, bottom plate on the output
xcap_p inp fbn sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xcap_n inn fbp sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95

* test-mode switches
* closed while test_en is low; lvt and wide, so they add little to Rf at ss_cold
xinvert_n test_en_b test_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvert_p test_en_b test_en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgate_np tap_p test_en_b inp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xgate_pp tap_p test_en inp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xgate_nn tap_n test_en_b inn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xgate_pn tap_n test_en inn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16


.ends khalba_sense_feedback

* ------------------------------------------------------------------------------
* Sense amplifier
* ------------------------------------------------------------------------------

* fbp, fbn (feedback network) and tail_drive, tail_gate (CMFB) are joined to
* outp, outn and to each other by the level above. They are brought out apart
* so that a testbench can break both loops of the drawn block.
.subckt khalba_sense vdd vss vbn vcm test_en sp sn outp outn fbp fbn tail_drive tail_gate
xcore     vdd vss vbn vcm inp inn outp outn tail_drive tail_gate khalba_sense_core
xfeedback vdd vss test_en sp sn inp inn fbp fbn khalba_sense_feedback
.ends khalba_sense
