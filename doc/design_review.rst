KHALBA design review
====================

1. Scope
--------

The architecture was reviewed against the specification before circuit work,
by readings that each hunted one kind of failure: ordinary operation, limits
and mode changes, and budgets. A second reading of the architecture added cases R1 to
R3. Every finding below has a failing case worked by hand or in a behavioural
loop model, and the test or run that covers it. No limit was eased.

The first cut on transistors was then reviewed in the same way, from its
netlists, benches and sign-off logs and from runs made for the review. Its
findings RV1 to RV9 are in section 3. The finished second-order design, its
model and its drawn core were reviewed once more (RV10 to RV30, section 4),
and so was the revision of the plan that followed (DR13 to DR17, section 5).

2. Findings
-----------

The findings and their dispositions are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - Withdrawn. The first reading, 40 to 43 dB for a second-order
       band-pass single-bit loop at OSR 64 and -6 dBFS, came from a Hann
       window on a tone between FFT bins, whose leakage reads as a ceiling
       near 45 dB. With the tone on a bin the ideal loop gives 45.7 to
       50.6 dB and this loop's NRZ form 45.8 dB at fc + 10 kHz.
     - none
     - The 45 dB row is within the loop's reach, with little margin, and is
       designed for. Every SQNR is read with the tone on a bin (RV6).
     - model bench, row sqnr (missed: 40 to 44 dB, datasheet section 12);
       make long on transistors
   * - DR2
     - A test-mode PRBS that changes every clock drives fc with white energy.
       After 300 clocks the motional response reaches about 1 V at the sense
       output and the correlator sign is random.
     - blocks testmode_sign
     - The LFSR advances once every four clocks, so each bit lasts one
       resonator period and the drive has a null at fc.
     - testmode bench (row testmode_sign); four-clock hold in
       rtl/khalba_testmode.sv, checked again by the logic bench (row
       logic_bench)
   * - DR3
     - With 4.5 to 5.5 pF on each sense input, Rf of 100 to 200 kohm and a
       GBW of 100 to 200 MHz, the TIA loop has 28 to 52 degrees of margin and
       rings through zero one clock after a DAC step.
     - blocks sense_pm
     - Rs of 1.2 kohm from each sense pin to the amplifier input, Rf of
       100 kohm, a separately compensated CMFB loop.
     - sense_loop bench (rows sense_pm, sense_cm_pm) with the full bridge and
       pad as load; it prints the residue one clock after a step
   * - DR4
     - With res_xhigh_po and MIM, Rf Cf spans 17 to 37 ns. At ss_cold the
       charge of a 6% Cc error left at the next sample limits the stable
       quantizer gain well below the gain the loop settles at.
     - blocks stable_cc6
     - res_high_po for Rf, Rfb and Rin, Rf Cf near 18 ns at tt and at most
       26 ns at ss_cold. The model carries the direct path.
     - sense_loop prints rfcf_ns at every corner; model bench row stable_cc6
       (missed at ff_hot with Cc 6% above C0, design notes section 5)
   * - DR5
     - A class-A driver output within its budget slews on every 0.5 V DAC
       step, adding 0.1 to 0.14 Ts of loop delay.
     - costs margin
     - Class-AB output, 30 uA quiescent a side. The feedback capacitor was
       cut to 0.1 pF because Rfb Cfb sets the settling tail (design note 2).
     - driver_loop prints settle_ns at every corner; modulator bench at
       ss_cold
   * - DR6
     - The kit computes a MIM plate as ca (w + dw)(l + dw), so a 20 um2 unit
       spreads +16% and -15% over corners. At ss_cold code 0 still leaves
       5.5 to 8% of C0, which breaks the -40 dB feedthrough limit.
     - blocks feedthrough
     - Fixed part of four 425 fF plates of 14.43 um, trim units of 40 fF, one
       common-centroid pattern. No trim range is left for the part's own C0
       tolerance.
     - trim bench at every corner with 10 mismatch samples (row
       feedthrough); it prints the chosen code
   * - DR7
     - A correlator register on the rising edge reads the decision taken
       before the DAC edge it is paired with, so both signs give the same sum.
       One more clock races the comparator through the clock tree.
     - blocks testmode_sign
     - comp is captured on the falling edge and paired with the DAC edge
       launched a clock earlier.
     - testmode bench (both signs, every corner); stale-capture case of the
       logic bench (row logic_bench); planted fault
       tests/faults/testmode_rising_capture.patch
   * - DR8
     - Ringing left from normal operation decays with 143 us and biases every
       correlated sample alike.
     - blocks testmode_sign
     - The correlator holds the DAC still for 4096 clocks before it
       accumulates.
     - the transistor bench starts from rest, the state after the wait; the
       logic bench checks the 4096-clock wait (row logic_bench)
   * - DR9
     - With the normal-mode sense stage a 5% residual leaves 6 to 9 mV at the
       sample at ff_hot, against 2 to 3 mV sigma of offset.
     - blocks testmode_sign
     - test_en multiplies Rf by four.
     - testmode bench, 3 mismatch samples at each corner
   * - DR10
     - The resonator sees only the dp half of the drive, so one DAC unit is
       5.6 mV at the sense output, not 11 to 22 mV.
     - minor
     - Offset budget of 2 mV sigma for sense stage and comparator together.
     - modulator bench (sense_peak_v); model bench (the offset case, row
       model_offset_start)
   * - DR11
     - The CPU table left out the planted faults and the layout checks and
       used the shortest modulator run.
     - minor
     - Bench minutes are set from measured runs (datasheet section 13).
     - CI run time
   * - DR12
     - A reading claimed the kit has only a global MIM term.
     - not a fault
     - The kit's MIM model has a local term of 0.47% / sqrt(area in um2).
     - none needed
   * - R1
     - From rest with a constant bit and a 6 mV quantizer offset, an input of
       -40 dBFS at the band edge gives at most 3.6 mV at the sense output.
       The comparator never toggles and the signal is lost.
     - blocks weak inputs
     - Fixed by the DC loop of RV4.
     - offset_start bench (row offset_start_changes); model row
       model_offset_start
   * - R2
     - At power-up the sense amplifier inputs have no DC path except Rf to
       the outputs, so a discharged start can leave the input pair off and
       the outputs held low. Every bench starts from a solved operating point.
     - blocks function
     - Held. A start-up circuit in khalba_sense pulls the amplifier inputs up
       while the CMFB sense current is starved (design note 6). The driver
       has no such state: with its pair off both output devices are off, and
       Rfb and Rin pull the outputs to mid-rail.
     - startup bench, whole modulator from 0 V at every corner (rows startup,
       startup_alive); sense_loop prints startup_us
   * - R3
     - The flag 'above' had two readings. Taken as the sign of the sum, it
       reads 1 when Cc is below C0, and a tester lowering the code walks away
       from C0.
     - blocks trimming
     - above is asserted for Cc above C0, which is a negative sum. The
       transistor bench checks the pin for both parts.
     - testmode bench (right_signs from the pin); logic bench (above for Cc
       above C0, row logic_bench)

3. Review of the first cut
--------------------------

The findings on the first cut and their dispositions are listed in the
following table. Figures of the fixes are in the design notes, section 3.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - RV1
     - From the LFSR seed the 64-clock window held 3 rising and 4 falling DAC
       edges, so a comparator held high summed -1 and gave above = 1. At
       ss_cold one sample's right sign was exactly that sum.
     - blocks testmode_sign
     - The correlator stops after eight edges, which alternate in direction,
       so rising and falling edges are equal and a stuck comparator sums to
       zero. A sum inside a margin of four gives no decision (valid low).
       The LFSR restarts from its seed on each entry into test mode.
     - testmode bench prints each part's sum and edge count; row
       testmode_share; stuck-comparator cases of the logic bench (row
       logic_bench)
   * - RV2
     - At ss_cold the first test-mode sample after a DAC edge carried about
       +110 to +125 mV whatever the edge direction, and the sense output
       held 24% of a DAC swap one clock later with the motional arm open.
     - blocks testmode_sign, costs SQNR
     - The path is isolated by the bridge_balance bench: a held common-mode
       shift through unequal ground capacitance. sp and sn are balanced to
       ground at every code and corner, and the driver's common-mode kick
       is cut (RV3). The bias over the correlated edges is now 29 to 37 mV.
     - testmode bench prints bias_mv; sense_loop row sense_residue (5% at
       every corner); trim bench prints balance_ff
   * - RV3
     - The driver was one gain stage with 30 dB of loop gain. Each DAC edge
       swung the summing nodes by about 0.3 V, steering the input pair
       fully, and the 1% settling took 60.3 ns at ss_cold, read on dp - dn,
       which hid the common-mode kick.
     - departs from the specification, costs SQNR
     - A two-stage driver whose class-AB output stage supplies the peak
       current, with its common mode held during edges.
     - driver_loop prints loop gain, summing-node peak, common-mode kick and
       single-ended settling; row driver_settle (60 ns)
   * - RV4
     - The resonator blocks DC, so nothing acted on the bitstream's DC. From
       rest at -40 dBFS at the band edge a 6 mV quantizer offset held the bit
       constant for hundreds of clocks.
     - blocks weak inputs
     - A DC loop low-passes the DAC drive (about 2 us) into a small
       auxiliary pair of the comparator, so a constant bit moves the
       threshold against itself by up to about 22 mV. Its corner is 25 times
       below fc, and it is shorted out in test mode.
     - offset_start bench, 6 mV of each sign on one comparator input device,
       row offset_start_changes; modulator prints ones_share; the same case
       in the model, row model_offset_start, with the planted fault
       tests/faults/dc_loop_divider_swapped.patch
   * - RV5
     - At ss_cold 2 to 3 of 198 decisions disagreed with a sense output over
       5 mV. The DAC edge reached the sense output 0.9 ns after clk while
       the comparator, clocked at 0.7 ns, was still integrating, and its
       standard-Vt pair slowed sharply below 0.8 V of common mode.
     - costs function and SQNR
     - Ten kit delay cells put the DAC edge 3.4 to 4.4 ns after clk, behind
       the decision, at a loop-delay cost of 3 to 4%. The comparator's input
       pair is lvt.
     - modulator prints wrong_decisions (row, zero at every corner); retime
       rows hold_margin and decision_lead
   * - RV6
     - DR1's ceiling came from a tone between bins. A 2048-clock run at tt
       read about 10 dB under the behavioural loop over the same clocks.
     - blocks sqnr
     - Every SQNR is read with the tone on a bin. make long runs 2048 clocks
       at tt before and after the repairs.
     - make long (design notes, section 3); model bench row sqnr (missed);
       the model's 2048-clock SQNR against make long (datasheet section 7)
   * - RV7
     - The trim bench picked code 15 in every ff_hot sample and 1 or 2 at
       ss_cold, because the units move with the MIM corner and C0 does not.
       The drawn bridge adds coupling that ff_hot could not absorb.
     - costs feedthrough after extraction
     - The drawn coupling is counted in the fixed part, which is centred so
       the two cap corners keep equal range.
     - trim bench prints the code and the range left at each end, on the
       extracted bridge (row feedthrough)
   * - RV8
     - Sense stage 2.08 mV and comparator 1.28 mV of offset sigma against a
       2 mV budget together; sense output common mode 55 mV high at ff_hot;
       DAC halves 10.7% low at ss_cold and 7.7% high at ff_hot.
     - costs margin
     - A larger sense pair, more CMFB gain, a cascoded bias mirror. The
       sense stage alone is now about 0.7 mV. The lvt comparator pair taken
       for RV5 raised the two together to 2.91 mV at tt; a standard-Vt 8/2
       pair, which decides as fast at the sense output's common mode, brings
       them to 1.77 mV.
     - rows offset_sigma (20 samples at tt), sense_cm_error, dac_halves at
       every corner
   * - RV9
     - comparator, dac, retime and sense_offset had no rows, so sign-off
       never ran them; sense_loop loaded the sense stage with a comparator
       held in precharge.
     - coverage
     - Those benches have rows, and sense_loop has a clocked comparator.
     - the rows of RV5 and RV8, and aux_gain

4. Review of the model and the drawn core
-----------------------------------------

The findings on the model, its measurements and the drawn core are listed
in the following table. RV21, RV22 and RV24 to RV30 concern the drawn core
and the trim procedure and are open; their repairs come with the drawing of
the remaining blocks. Figures of the fixes are in the design notes,
section 6.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - RV10
     - Every model block updated once a nanosecond from the previous step's
       value, so the chain added 3 to 5 ns of loop delay: clock to driver
       output read 13.6 ns against 12.7 ns on transistors. Moving the DAC
       edge 1 to 4 ns moved the tt SQNR from 43.6 to 45.4 dB.
     - blocks sqnr judgement
     - The chain is evaluated in signal order within each step, the DAC
       edge is placed at its measured time, and the comparator samples
       between grid points.
     - model_timing bench at every corner (row model_timing_ns, 1 ns); a
       copy with a one-step pipeline fails it (tests/test_model_timing.py)
   * - RV11
     - The stable range was read from 0 dBFS down with an SQNR test, so a
       quiet level failed for its small signal alone.
     - blocks stable_input, stable_cc6
     - The sweep runs up from -12 dBFS, judges in-band noise (tone bins left
       out) against the -6 dBFS exact-Cc run's and the sense swing, and
       reports the highest level below which every level is stable; a long
       run confirms the level and any short run that fails.
     - model bench (rows stable_input, stable_cc6); tests of a quiet stable
       level and of a short run taken back (tests/test_model.py)
   * - RV12
     - The agreement row on the peak sense output was dominated by the
       comparator's kick, so a 30% loop-gain error passed it.
     - weak check
     - A project row on the rms of the sampled sense voltage before the
       kick, with the ones share of both printed; make long runs three
       tones and the model reads the same windows.
     - agreement bench (rows agreement, agreement_sampled); make long
   * - RV13
     - The driver's fitted step was faster than the transistors', so the
       model's own step hit the slew limit on every edge.
     - model error
     - Driver and sense poles are fitted to their steps in the time domain,
       and the slew is kept only where it binds by 10%.
     - model_timing bench (rows model_fit_driver, model_fit_sense)
   * - RV14
     - No test held the model's resonance, Q, bridge current, one-half
       factors or the kick of each sign.
     - coverage
     - Known-answer tests of the SystemVerilog model and of model_params.
     - tests/test_model_sv.py, tests/test_model_params.py
   * - RV15
     - Figures quoted in the documents (eight-tone average, harmonic cost,
       window scatter) came from no target.
     - traceability
     - The model bench prints them, and make model writes them with the
       commit into build/model/figures.csv; make long writes build/long.txt.
     - make model, make long
   * - RV16
     - offset_sigma ran at tt only, and the SQNR and stable rows at the
       model's nominal offset.
     - coverage
     - offset_sigma runs 20 samples at every corner. The SQNR run, -3 dBFS
       and -6 dBFS with Cc 6% off are also run at plus and minus three
       sigma, taken at the offset_sigma row's bound of 2 mV, the worst
       taken.
     - rows offset_sigma, sqnr, stable_input, stable_cc6 and
       stable_named_levels
   * - RV17
     - The Cc-off runs moved the differential bridge term only.
     - model error
     - The common-mode term moves with it, by the slope fitted over the
       sixteen codes.
     - tests/test_model_sv.py; row stable_cc6
   * - RV18
     - wrong_decisions skipped every decision under 5 mV plus 0.12 |aux| and
       judged 52 of 199 at tt.
     - weak check
     - Each decision is judged against sense plus the offset-loop pair's
       gain, measured in the same run, times aux, with a 2 mV margin; the
       count judged is printed, and fewer than half is an error.
     - modulator bench (row wrong_decisions); tests/test_measure.py
   * - RV19
     - The proportional DC loop left the offset as a mean in the bitstream
       (0.27 for 6 mV) and its ripple cost about 2 dB.
     - costs SQNR
     - A charge-pump DC loop that integrates the DAC drive, held in test
       mode and started from mid-range on reset, with its own transistor
       bench.
     - dc_loop bench (rows dc_loop_reach, dc_loop_step_min,
       dc_loop_step_max, dc_loop_settle, dc_loop_hold, dc_loop_start);
       offset_start; model rows offset_mean and model_offset_start; fault
       dc_loop_sign_turned
   * - RV20
     - The residue row read the resonator's current with the bridge spike,
       at a residual that differed by corner, with one edge.
     - wrong figure
     - A spike_residue row with the arm open, at 1.25% of C0 of either
       sign, the DAC driven through the retime block, both edges.
     - spike_residue bench (row spike_residue); residue_pct listed
   * - RV21
     - The trim procedure keeps a part whose correlator never gives a sign
       and has no rule at the code's ends.
     - production escape
     - Open: rejection rules and a model bench over parts.
     - open (pending list)
   * - RV22
     - dp, dn, sp and sn carry no wire load between the drawn blocks.
     - unverified margin
     - Open: loads from a floorplan.
     - open (pending list)
   * - RV23
     - Five benches reached their operating point only by ngspice's
       transient fallback.
     - floating nodes
     - The balance plates of closed trim bits get a switch to sp, the
       benches open the motional arm at Cm, the comparator's tail gets a
       small diode, and its latch state is given by a node set.
     - every bench's log (design notes, note 64); the remaining cases are
       on the pending list
   * - RV24
     - The sense stage's inp and inn wiring is not mirrored.
     - offset, CM to differential
     - Open.
     - open (pending list)
   * - RV25
     - The driver's summing nodes and feedback capacitors are wired
       asymmetrically.
     - 6% Cfb mismatch
     - Open.
     - open (pending list)
   * - RV26
     - The sense stage is one 659 um row on 0.5 um rails.
     - IR drop unseen
     - Open.
     - open (pending list)
   * - RV27
     - The Cc array's wiring and plate positions are unbalanced.
     - residual, sn arms unequal
     - Open.
     - open (pending list)
   * - RV28
     - Dummies sit in rings of their own, and loads are not interleaved.
     - matching
     - Open.
     - open (pending list)
   * - RV29
     - Nothing checks the common-centroid pattern.
     - coverage
     - Open.
     - open (pending list)
   * - RV30
     - One 1198-line layout script with three routers of its own.
     - maintainability
     - Open.
     - open (pending list)
   * - RV31
     - The datasheet's 0.5 V full scale held at tt only, and the tone rows
       left out their NRZ sinc reference.
     - misleads users by 0.9 dB
     - Both stated in the datasheet and README.
     - documents only

5. Review of the plan revision
------------------------------

The revised plan (the integrating DC loop, the model's timing and checks,
and the fourth-order mode) was reviewed once more. DR13 to DR15 concern the
fourth-order mode, which is not built yet, and are open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR13
     - An overload detector on runs of equal bits never fires, since an
       overloaded fourth-order loop oscillates at fc with runs of 2 to 3.
     - blocks fourth-order recovery
     - Open: a detector on bit[n] = not bit[n-2], with recovery rows at +3
       and +6 dBFS.
     - open (pending list)
   * - DR14
     - Resonator 1's ringing swamps the bridge-2 test through driver 2.
     - blocks bridge-2 trim
     - Open: driver 2's inputs to vcm during that test.
     - open (pending list)
   * - DR15
     - Stage 2's gain is half the first estimate, and a large feedforward
       weight multiplies sense 2's offset.
     - costs 3 to 20 dB
     - Open: the gain in driver 2, the weight at 1 or below.
     - open (pending list)
   * - DR16
     - The single-tone SQNR moves by up to 2 dB for 1 ns of loop delay, so
       a model held to 1 ns can land on either side of 45 dB.
     - weak judgement
     - The DAC edge is placed at its measured time; sqnr stays the make typ
       tone's reading, and the bench prints its spread over plus and minus
       1 ns of DAC delay and over five tones without gating.
     - model bench (figures sqnr_dac_early_1ns_db, sqnr_dac_late_1ns_db,
       sqnr_tones_min_db, sqnr_tones_mean_db, sqnr_tones_max_db)
   * - DR17
     - Offsets at every sweep level would overrun CI's time.
     - CI time
     - Stability from short runs confirmed by long ones, offsets only in the
       SQNR run and at the rows' levels, the runs of a bench side by side,
       and the planted model faults aimed at the short model_level bench.
     - CI's run time (README); faults comparator_pair_swapped and
       dc_loop_sign_turned on rows stable_named_levels and offset_mean
