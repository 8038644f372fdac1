KHALBA design notes
===================

1. Design failures
------------------

Each failure met while the first cut was built is listed with its cause and
fix. Notes 2, 3, 13 and 15 describe the first cut's one-stage driver, which
has since been replaced (notes 24 to 30). Figures are from ``signoff sim signoff/khalba.toml BENCH --corner tt`` on
the schematic unless a note names another run.

1. **Standard PMOS out of headroom.** A diode-connected pfet_01v8 needs
   1.0 to 1.3 V of gate drive at 10 uA, so a PMOS load or current source
   leaves almost nothing of a 1.7 V supply. Every analog PMOS is
   pfet_01v8_lvt (0.47 V at tt, 0.68 V at ss_cold for W/L 20/0.5).

2. **Driver feedback capacitor too large.** With Cfb = 0.3 pF across the
   50 kohm Rfb the 1% settling of a DAC step took 83 ns at tt, because Rfb
   Cfb alone is 15 ns and 1% needs 4.6 time constants. Cfb is 0.1 pF, which
   gives 31 ns at tt and 38 ns at ss_cold (driver_loop). The summing nodes
   then swing 136 mV differential during a step, so the input pair is steered
   briefly; the loop stays linear.

3. **Driver output common mode 31 mV low.** The CMFB loop has only about
   20 dB of gain, and its L = 0.5 lvt correction mirrors copy about 1.3 times
   at their higher VSD. A correction into the first-stage diodes was added
   and the diode-to-mirror ratio set to 3:2. The error is now +11 to +15 mV
   over the corners.

4. **Poly resistors 2.4% high.** Rin and Rfb sized from the sheet
   resistance and head came out at 50.2 and 51.2 kohm. They were measured and
   shortened to 49.0 and 50.0 kohm.

5. **Sense amplifier too slow.** The first cut (0.2 pF Miller capacitor,
   20 uA tail, 156 MHz GBW) had 51.6 degrees of margin, and a bridge step rang
   to -20% one clock later. With the bridge on its input the closed-loop pole
   pair sits near sqrt(GBW / (Rf Cin)), about 6.6 MHz with a damping near 0.5.
   A 30 uA tail, a 32/1 pair, 0.11 pF compensation and 20 uA output stages
   raise the GBW to about 420 MHz. The margin is now 81.6 degrees with lumped
   loads and 81.0 degrees with the real driver, bridge and comparator around
   it (sense_loop at tt).

6. **Sense stage dead at power-up.** The amplifier inputs have no DC path but
   Rf, and a supply ramp from 0 V left the input pair off and both outputs at
   0 V for 10 us (and the DC solution under signoff's ngspice settings landed
   in the same state). A start-up circuit compares a copy of the CMFB sense
   current with a 0.5 uA sink and, while it is starved, pulls the amplifier
   inputs up with two pfets until the pair conducts. A first detector built
   on the CMFB reference side sat half on at the operating point and formed a
   parallel common-mode loop, so it was replaced. A second, half-started
   equilibrium (outputs at 0.61 to 0.85 V) came from a CMFB range of only
   +/-2.5 uA and was removed by making the CMFB-driven part of each load 1.5
   times the diode. The startup bench now settles in 1.0 us at tt.

7. **Sense output common mode 162 mV high** after that change. The error is
   the current imbalance over the CMFB transconductance, about 70 mV per uA.
   The fixed loads were retuned to 10.6/1, giving +13 mV at tt and +55 mV at
   ff_hot.

8. **Comparator stuck on its last decision.** With the NAND SR latch
   directly on the StrongARM outputs, the latch's state-dependent input load
   favoured the previous decision, and q never changed at +/-1 mV. Inverters
   on the StrongARM outputs now drive a NOR SR latch.

9. **Comparator kickback.** An 8/2 input pair kicked 29.5 mV differential
   through 1 kohm. A 4/4 pair of the same area kicks 11.4 mV, and the delay
   rises from 1.8 to 3.2 ns, which the 62.5 ns half clock easily absorbs.

10. **DAC currents low.** Two stacked L = 1 devices in each mirror gave
    currents 6 to 7% low and 1.8% drift over 0.8 to 1.0 V of output. Cascodes
    with their own 1.25 uA bias branches replaced them. The tail was then 4%
    low with a standard-Vt cascode, because the mirror drain sat at 0.35 V;
    an lvt cascode holds it at 0.65 V, next to the 0.67 V of the reference
    diode.

11. **DAC switch skew.** An inv_1 to inv_2 chain gave 50 ps of skew between d
    and db. A clkinv_1 to clkinv_2 chain for d against one clkinv_1 for db
    gives 24 ps with the DAC as load.

12. **Test-mode co-simulation stops after a first analysis.** ngspice's
    d_cosim with Icarus runs only in the first analysis of a deck: after an
    operating point or an AC run it reports zero ports and the transient
    silently runs without the correlator. The testmode bench therefore runs
    one transient and measures nothing before it. The part's C0 cannot be
    measured and set in the same deck, so each part's C0 is made of the plates
    of the Cc_a bank at the reset code, scaled by m, which tracks the cap
    corner exactly. An m on an instance of the bank subcircuit itself was
    ignored by ngspice, so the bench places the kit plates directly.

13. **Start-up figure read normal operation.** The class-AB driver's common
    mode jumps by up to 0.11 V on each DAC edge, so a settle time taken on the
    instantaneous common mode never ended. Clock means within 50 mV then
    failed at ss_cold (the edge kicks leave 53 mV in some clock means) and at
    ff_hot (the sense stage's static common mode sits 55 mV high). Neither is
    a start-up failure, since a latched amplifier sits 0.85 V or more from
    mid-rail. The startup bench now judges clock means within 0.15 V, and
    settles in 1.0 to 1.125 us at the three corners (``signoff run``).

14. **Full scale read low at ss_cold.** The first modulator bench took full
    scale from the input current at a DC offset, with the summing node
    assumed at mid-rail. The driver's loop gain is only 31 dB, so the DAC's
    static current in the operating point moved the summing nodes by several
    mV, and full scale read 0.443 V where the resistors and DAC give 0.529 V.
    The tone then read -7.69 dBFS, outside the row. The bench now probes the
    summing nodes and takes each leg's resistance, which gives 0.529 V and
    -6.60 dBFS at ss_cold (197 s of CPU for that run).

15. **Loop benches loaded with stand-ins.** The first driver_loop and
    sense_loop decks loaded the amplifier with ideal capacitors and an ideal
    step of half the DAC swing. With the real DAC, bridge, sense stage and
    comparator in place the DAC edge is a full +/-5 uA swap, the driver's
    settling at ss_cold grew from 38 to 60.3 ns, and the sense residue one
    clock after the step grew to 18% at ss_cold. Both benches now use the
    real next stages. The margins moved by at most 14 degrees and still meet
    their rows.

2. Repairs after the review of the first cut
--------------------------------------------

Each failure met while the first cut's review findings were repaired is
listed with its cause and fix. Figures are from ``signoff sim
signoff/khalba.toml BENCH --corner CORNER`` on the schematic unless a note
names another run.

16. **Correlator sign from an unequal window.** From the LFSR seed the
    64-clock window held 3 rising and 4 falling DAC edges, so a comparator
    stuck at either level summed -1 or +1 and gave a sign. The correlator now
    stops the LFSR after eight edges, which alternate in direction, gives no
    decision (valid low) for a sum inside +/-4, and restarts from the seed on
    each entry into test mode. The first testmode run with it at ss_cold
    (three samples) shows what the old window hid: one part summed exactly 0
    and got no decision, and the direction-free bias read 106 to 125 mV.

17. **DAC edge inside the comparator's decision.** In the ss_cold modulator
    run the retimed DAC edge reached d 0.87 ns after clk, while the
    comparator's clock rose at 0.67 ns and a 2 mV decision took 2.9 ns. The
    sense output moved by several mV during the decision, and one decision
    in 199 went against a sense output of -6.2 mV. Six dlygate4sd3_1 cells
    after the test mux added only 1.86 ns at ss_cold (decision_lead
    -0.79 ns in the retime bench), so ten are used, which put d at 3.91 ns
    and the lead at +0.19 ns at ss_cold.

18. **Comparator input range.** The standard-Vt 4/4 pair slowed from 2.9 ns
    at 0.88 V of input common mode to 59 ns at 0.60 V at ss_cold. The pair is
    now nfet_01v8_lvt of the same size; a 1 mV decision takes 2.85 ns at
    ss_cold, 2.49 ns at tt and 2.39 ns at ff_hot (comparator bench).

19. **No DC control.** The resonator blocks DC, so a quantizer offset could
    hold the bit constant from rest. A DC loop (khalba_dc_loop) now
    low-passes the DAC switch drive through a 600/750 kohm cross divider and
    3 pF, and feeds the comparator's auxiliary pair (W/L 1/8 against the main
    pair's 4/4). Its gain is 0.084, 0.089 and 0.097 V/V at ss_cold, tt and
    ff_hot, so a constant bit moves the threshold by about 18 mV. It is
    shorted out while test_en is high, because the PRBS's own low-frequency
    content would otherwise move the threshold with the edge direction.

20. **DC loop too fast.** The first DC loop had a 0.7 us time constant and
    a 21 mV range. Its threshold wandered with the last few bits, and the
    ss_cold modulator run counted three decisions against sense outputs of
    -5.7 to -8.8 mV at clocks with no DAC edge. The time constant is now
    2 us. The wrong-decision count also allows for the loop's intended
    threshold shift, bounded by the aux_gain row (0.12 V/V times the
    auxiliary input at each decision), because the comparator's decision
    variable is the sense output plus that shift.

21. **Retime bench and the DC loop.** With the DC loop's outputs on the
    comparator, the retime bench's fixed pattern moved the threshold by its
    own mean and turned its 2 mV decisions over. The bench now keeps the DC
    loop as the load of d and db and holds the auxiliary pair at mid-rail.

22. **Long-run tone read off its bin.** The modulator deck echoes the tone
    frequency with six digits (ngspice's echo ignores numdgt), and the SQNR
    measurement refused 2.01172 MHz as off the bin of 2011718.75 Hz. It now
    accepts a tone within 1e-3 of a bin, which six digits always meet and a
    tone between bins never does.

23. **Offset from rest, before and after the DC loop.** The offset_start
    bench (-40 dBFS at fc + 31.25 kHz, 6 mV on one comparator input device,
    100 clocks kept after 100) was run at tt on a scratch copy with the DC
    loop's outputs disconnected from the comparator: with the negative
    offset the bit stayed at one for all 100 clocks (0 changes, positive
    offset 46). With the loop connected it changes 35 and 47 times at tt and
    39 and 59 times at ss_cold, with no run longer than 5 clocks.

24. **Two-stage driver, Miller form too slow.** A Miller-compensated two
    stage with its pull-down coupled through a capacitor put the output pole
    near 14 MHz against 5.5 pF of load, for an 11.5 MHz crossover, and the
    coupling resistor's 120 ns time constant left a slow tail (66 ns to 1%
    at tt). The driver now has no Miller capacitor: the output node is the
    dominant pole and the first stage has a resistive differential load.

25. **Driver CMFB without leverage.** Fed into the first stage, whose
    diode-like loads clamp its common mode, the CMFB left the output common
    mode 0.28 V high with negative loop gain. It now acts on the pull-down
    mirror nodes, each with a fixed 5 uA source and an 8 uA CMFB sink.

26. **Driver common-mode kick from unequal halves.** Pull-downs at six
    times their mirror made the stage 1.5 times stronger pulling down, and
    each DAC edge kicked the output common mode by 100 to 134 mV (extracted
    settling 78 ns at ss_cold during the common-mode recovery). At four
    times the kick is 10 to 48 mV over the corners.

27. **Short-channel mirror ratios.** At L = 0.35 um and the output stage's
    higher VSD the pull-ups carry 2.3 times the loads rather than the drawn
    4/3, and the crossed copies 0.35 of a pull-up rather than 0.25. The
    currents were set from simulation, not from the W ratios.

28. **Extraction cost the driver 16 to 20 degrees.** With 25 kohm first-stage
    loads the extracted differential margin was 54 degrees at tt and 52 at
    ss_cold, because the first-stage and mirror nodes carried 48 to 65 fF of
    wiring. The devices were moved next to their routing spines and the
    loads cut to 20 kohm: 62.9, 61.7 and 67.5 degrees extracted.

29. **Resistor widths and LVS.** The kit's generator draws res_high_po in
    fixed widths only, so the 0.5 um resistors became 0.69 um segments
    (res_high_po_0p69). LVS compares the merged length of series segments,
    so schematic and layout segment lengths must agree.

30. **Minimum metal-3 area.** Single-track metal-3 spines failed Magic's
    met3.6 rule and were lengthened.

31. **DAC halves off the bias corner.** The DAC's pmos halves mirrored vbp
    with their drains 0.3 to 0.5 V from the reference's, where an L = 1 lvt
    pmos gains about 19% per volt, and the bias block's nmos mirror ran at
    the vbp voltage (about 8% per volt). The mirror is cascoded, with its
    cascode gate from a resistor-fed diode stack so it cannot hold the
    reference off at power-up, and the halves mirror their own cascoded L = 2
    reference fed from a copy of the tail. Worst half error 0.63, 1.00 and
    1.06% at tt, ss_cold and ff_hot (dac bench), against 10.8% and 7.7% at
    ss_cold and ff_hot before. The DAC now draws about 23 uA, over its
    20 uA budget.

32. **Direction-free test-mode bias isolated.** The bridge_balance bench
    holds a 0.1 V common-mode step on dp and dn at ss_cold and code 2. On the
    first cut it gave +136 mV at the sense output, and -1.2 mV with sp and
    sn equalised to ground, while a 10 ns kick pulse gave only -5.9 mV, so the
    held common-mode shift through unequal ground capacitance is the path.
    Cd's open units now clamp to sn, sn's balance is gate oxide that moves
    0.4% over corners where MIM moves 11%, and a clamped MIM per bit on sp
    matches the open Cd wiring on sn. The kick bias is now 9.9, 2.3 and
    10.4 mV at ss_cold, tt and ff_hot on the extracted array (row
    bridge_kick_bias, 15 mV).

33. **Trim range used up at the cap corners.** The fixed plates are 14.25 um,
    which counts the 87 fF of drawn dn-to-sp coupling and centres the range.
    With 10 samples on the extracted array the code is 7 at tt, 2 at ss_cold
    and 13 to 14 at ff_hot, and ss_cold and ff_hot keep 3.2 to 3.5% of C0 at
    their outer ends (trim bench, range_low_pct and range_high_pct).

34. **Cc array layout.** Magic's capm.11 rule keeps a MIM 1.34 um from any
    unrelated metal 3, which set the 12.46 um column pitch. With Cd's open
    plates clamped to sn their wiring picked up neighbouring nets and the
    steps varied from 1.5 to 3.2%; vss shield tracks and wider bus spacing
    bring them to 2.0 to 2.9% at ss_cold. The sp and sn metal 5 lines still
    couple 214 fF, which sense_pm absorbs. A Tcl ``box`` with one formatted
    argument placed every part at the origin; the coordinates are now passed
    apart.

35. **Sense loads out of headroom.** A load's VSD equals the output pfet's
    VSG, only 0.27 V at ff_hot, so W/L 4 loads entered triode. They are now
    W/L 18 at L = 4, biased from a copy of one tail unit so they track it.

36. **Sense CMFB.** Trimming the loads left the common-mode error as the
    trim current over the CMFB pair's transconductance, and a pmos CMFB pair
    ran out of headroom at ss_cold. The CMFB now trims part of the tail
    through a fast degenerated nmos pair and a slow pair behind an RC filter.
    A lag network in the gate line had made a 40 MHz pole (43 degrees of CM
    margin); the slow path with 1.8 pF and 100 fF bypass capacitors gives 65
    to 71 degrees extracted. The kit scales each corner's Vt shift by device
    w and l, so the 1 um CMFB tails spread 30 mV over corners; 2/4 tails
    spread -4 to +3 mV.

37. **Sense start-up, three failed detectors.** nfet followers lifted the
    inputs only to 0.59 V at ss_cold; a reference-current detector lost its
    margin when the pair tails summed to less than the fold current; a
    cm_sense threshold missed a half-started state at ff_hot (outputs at
    0.55 V, tail in triode). A copy of the reference-side current against a
    pull-up at 3:1, an inverter and pfet pull-ups now start 60 of 60
    mismatch operating points.

38. **Sense layout.** Generator guard rings with metal on all four sides
    broke the mcon and metal 1 rules at their corners and now carry metal on
    the top side only; abutted resistor rings each carrying metal 1 broke its
    spacing, so only the first does; via pads were narrowed for the 0.74 um
    stub pitch on metal 3.

39. **Extracted sense loop slow to solve.** With the extracted sense stage and
    the probe copy, ngspice's operating point never converged and fell back
    to a transient one in every analysis, so a sense_loop run took 5 to 6
    minutes, and in the sense stage's own configuration the point was not
    settled (the outputs 4.2 mV apart). The cause is the sense amplifier's
    start-up circuit with the stacked current mirrors: the start-up copy,
    unpowered at the operating point, drove the solver to the fallback. It
    now sits in sense_loop.sp after the loop-gain include, and every
    analysis converges by gmin stepping (about 2 minutes a run). The driver's
    loop deck converges with node sets on its bias and summing nodes.

40. **Test-mode levels written empty.** The testmode deck first wrote the
    final correlator levels after ``linearize``, which makes a new plot that
    holds only the linearized vectors, so every level was empty and the
    post-processor refused the run. The levels are now written before the
    waveforms are linearized.

41. **Time-outs under load.** With other jobs beside a full sign-off run,
    the extracted modulator (15 minutes), sense_loop (12) and the short
    benches ran past their ``minutes`` and gave no value. The limits were set
    again from the clean-clone run's wall times with margin for a loaded
    machine (datasheet, section 13).

3. SQNR on transistors
----------------------

``make long`` runs the modulator at tt for 2048 clocks after 100, with a
-6 dBFS tone on bin 515 (fc + 11.72 kHz), and reads the SQNR over
fc +- 31.25 kHz with a Hann window, taking the tone as its bin and one bin
each side. It was run before the repairs and after each of them, each run
on the state named below (one ngspice thread, 19 to 35 minutes of CPU).

.. list-table::
   :header-rows: 1

   * - State
     - SQNR (dB)
     - Tone (dBFS)
     - Ones share
     - Run
   * - First cut
     - 37.3
     - -6.08
     - 0.43
     - make long on the first cut (schematic)
   * - RV5: DAC edge behind the decision, lvt comparator pair
     - 37.9
     - -5.94
     - 0.82
     - scratch copy with the DC loop's outputs off the comparator
   * - RV4: DC loop added
     - 41.9
     - -6.29
     - 0.45
     - make long (schematic)
   * - RV3: two-stage class-AB driver
     - 41.5
     - -6.24
     - 0.51
     - scratch copy at the driver merge (schematic)
   * - RV2: sp and sn balanced, trim centred, cascoded bias
     - 34.5
     - -6.03
     - 0.50
     - make long at the bridge merge (schematic, trim code 9)
   * - All repairs, with the sense stage of RV8; driver, sense stage and Cc
       array extracted
     - 41.4
     - -6.07
     - 0.51
     - make long (extracted, trim code 7)

The DC loop recovered about 4 dB, and the later DAC edge and the driver less
than the reading's own spread (about 1.5 dB over the 14 noise bins). The
bridge merge read 7 dB lower on the schematic bridge, which lacks the drawn
coupling the fixed part now counts on, so its code 9 is not the drawn
bridge's code 7. Its extra noise sat in the bins just above the tone. The
finished design with the extracted blocks reads 41.4 dB, 4.1 dB over the
first cut and still under the 45 dB row; the model must show which loss
holds the rest back.

4. Crossed corners
------------------

Each block's shortest bench was run once at six crossed corners
(runs/crossed.toml, ``make crossed``): ss at 85 C and 1.9 V, ff at -40 C and
1.7 V and ff at 85 C and 1.7 V, each with the resistors and capacitors at the
high and at the low corner. These runs used the schematics, without the
layout keys that the configuration now has, and ran beside other jobs; the
results are given below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Result
   * - driver_loop
     - Every row holds at all six: margin 75.8 to 82.8 degrees, CMFB margin
       95.4 to 100.8, settling 19.7 to 41.7 ns, 126 to 152 uA.
   * - sense_loop
     - Margins 61.6 to 89.6 degrees and CMFB margins 67.7 to 78.2 at the
       four crossings that ran. The output common-mode error reads 20.9 mV
       at ff_cold_low, over the 20 mV row, and 17.4 to 17.6 mV at three
       others. It stayed on the pending list until the second run below.
       The two ff_hot crossings were stopped unfinished.
   * - trim
     - Feedthrough under -49 dB at all six. At the three low-cap crossings
       the code runs out (15, leaving +1.7%), because the schematic array
       lacks the 87 fF of drawn coupling that the fixed part counts on; the
       extracted array keeps 3.2% at ff_hot. To be run again on the
       extracted array.
   * - comparator
     - aux_gain 0.087 to 0.095 V/V, decisions right, 2.2 to 2.8 ns.
   * - dac
     - Worst half error 0.51 to 0.93%, 22.7 to 23.2 uA.
   * - startup
     - Settles in 1.6 to 2.4 us with 14 to 20 bit changes at all six;
       ff_cold_low timed out at 3 minutes under load and was run again alone
       with the drawn blocks extracted (1.75 us, 14 changes).
   * - retime
     - Timed out at 5 minutes at all six under load, then run again alone
       (``signoff sim runs/crossed.toml retime``): no decision or bit
       errors, hold margin 1.9 to 2.4 ns, decision settled 0.12 to 1.82 ns
       before the DAC edge. The two ss crossings at 85 C are the thinnest
       (0.12 and 0.15 ns).

The same benches were run again at the six crossings on commit 18dd75f,
with the driver, the sense stage and the Cc array extracted (``signoff sim
runs/crossed.toml driver_loop sense_loop trim comparator dac retime startup
--corner`` with the six crossings, three cores). Every run finished and the
results are given below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Result
   * - driver_loop
     - Margin 60.6 to 71.0 degrees, CMFB margin 89.0 to 95.4, settling 25.8
       to 41.6 ns, 128 to 153 uA.
   * - sense_loop
     - Margin 56.9 to 87.7 degrees (ss_hot_low the lowest), CMFB margin 58.3
       to 74.8. The output common-mode error is 2.4 to 10.6 mV (10.6 mV at
       ff_cold_low, against 20.9 mV on the first run's schematic). The
       residue reads 1.4 to 5.1% at the ss and ff_cold crossings and 7.6%
       at both ff_hot crossings, over its 5% project row as at ff_hot.
   * - trim
     - Codes 2 (cap high) and 14 (cap low), residual 0.7 to 1.2%,
       feedthrough -46.8 to -48.5 dB. No crossing runs out of code on the
       extracted array.
   * - comparator
     - aux_gain 0.087 to 0.094 V/V, four decisions right, 1.8 to 2.1 ns.
   * - dac
     - Worst half error 0.51 to 0.93%, 22.7 to 23.2 uA.
   * - startup
     - Settles in 1.75 to 2.5 us with 6 to 21 bit changes.
   * - retime
     - No decision or bit errors, hold margin 1.6 to 1.8 ns, decision
       settled 0.89 to 2.18 ns before the DAC edge.

5. The model
------------

The real-number model (model/, scripts/model.py, block runs in
scripts/model_params.py) met the failures below on its way to agreeing with
the transistors.

42. **DC loop of the wrong sign in the model.** The first parameter file
    took the auxiliary pair's gain with the comparator bench's sign (the
    threshold's fall per volt), and the model read it as a rise, so the DC
    loop pushed the bitstream away from half ones (ones share 0.17 at tt,
    0.79 at ss_cold, SQNR 35 and 37 dB). The block run now writes the
    threshold's shift per volt of (auxp - auxn), -0.092 at tt, and the ones
    share is 0.50 at every corner.

43. **Sense stage fitted as an underdamped pair.** A two-pole fit at 4, 8
    and 16 MHz gave a damping factor of 0.26 at tt, where the points alone
    give about 0.6; the stage has a third pole near 6 ns that the 16 MHz
    point pulled into the pair, and the fitted stage was up to 40% high in
    magnitude at 4 MHz. The driver and the sense stage are now fitted with a
    pole pair and a real pole, within 3% and 3 degrees at all three points.

44. **Peak sense output read on different grids.** The transistors' peak
    (29.5 mV at tt) comes from the comparator's regeneration kick on the
    sense outputs (16 mV, 2.4 ns after clk, gone within 3 ns), which the
    first model did not carry, and the model's peak was read at every event
    while the modulator bench reads a 1 ns grid. The kick is now a block run
    (kick.sp) and part of the comparator's model, and the model's peak is
    read on the same 1 ns grid: -0.34 dB against the transistors.

45. **Block runs fell back to a transient operating point.** With the
    bridge in the deck, the balance plates of closed trim bits sit on off
    switches only, and the operating point failed at tt and fell back to a
    transient one, which left 7 mV across the sense outputs. A 1e12 ohm
    shunt (``.option rshunt``) in the block runs cures it and moves the
    outputs by 12 uV; the same cause is the likely one behind note 39.

46. **make long limited by the solver's tolerance.** Over the same 2048
    clocks the model read 41.9 dB and make long 37.5 dB at tt (commit
    24b08ef, reltol 1e-3). The same transistor run at reltol 1e-4 read
    44.3 dB (scratch copy of the configuration with only reltol changed): the
    solver's relative tolerance, about 1 mV on nodes near 0.9 V, enters at
    the summing nodes as an unshaped error current of roughly -48 dBFS.
    benches/modulator_long.sp now sets reltol 1e-4 for itself, at about
    twice the CPU time (60 minutes at tt). On the circuit of commit 852248d
    it reads 42.8 dB, 2.1 dB under the model's 44.9 dB over the same
    clocks, and on the circuit of commit 18dd75f (note 49's DC loop)
    43.6 dB, 2.4 dB under the model's 46.0 dB. The 300-clock benches keep
    1e-3; they read the tone, the peak and the decisions, not the SQNR.

47. **Block runs stopped by the comparator's latch.** With the standard-Vt
    comparator the DC solver failed at tt in one AC analysis of
    frontend.sp and at the start of kick.sp, and fell back to a transient
    operating point. In those two decks that point is accepted, and only
    there: frontend.sp reads small-signal responses of the amplifiers, which
    the latch does not enter, and kick.sp reads the kick at the second clock
    edge, after the first has set the latch. Any other deck, or a transient
    point that does not finish, still fails the run.

48. **Retime polarity read after the test-mode entry.** decision.sp read d
    30 ns after the fifth rising edge (520.5 ns), past the test-mode entry at
    540 ns, where d follows the PRBS. The reading agreed with the comparator
    only because both were low at that clock. With the comparator's input
    pair swapped (planted fault comparator_pair_swapped) the decision there
    was high, and the block runs stopped on "output neither follows nor
    inverts its input". d is now read 15 ns after the edge. Under the fault
    the model then carries the inverted comparator (cmp_sign -1), runs away
    at every level and reads stable_input -12.5 dBFS at every corner
    (``signoff run signoff/khalba.toml --only =spec --items=stable_input`` on
    a patched copy), so the fault is caught.

49. **Band-edge tone lost under an offset.** The RV4 case of the model (row
    model_offset_start) read -48.4 dBFS at ss_cold against -46 dBFS. At
    -40 dBFS at the band edge the reading is set by the loop's limit cycles
    more than by the DC loop. At ss_cold the same run with no offset reads
    -50.5 dBFS, and replacing any one group of the ss_cold parameters by its
    tt values (bridge residual, driver poles, sense poles, comparator
    timing, driver common-mode kick, DC loop) moved the three readings (no
    offset, +6 mV, -6 mV) by 5 to 20 dB either way (model runs on the block
    parameters of the clean-clone run of commit 9c32377). Under an offset the
    DC loop leaves a DC in the bitstream of about the offset over the loop's
    range, and a short pattern of that mean can be a stable limit cycle that
    a weak band-edge tone does not break. With a range 1.5 times larger, ff_hot
    under +6 mV settled into the period-7 pattern 1100001 (mean -1/7), which
    has nothing in the band. Three changes of the DC loop were run (table
    below). The third, a range 1.25 times larger (600/795 kohm, about 22 mV
    at the comparator), met the row at every corner and is kept. Its margin
    at ff_hot is 0.2 dB, and the scans above show that a small change
    elsewhere in the loop can take it away.

    A pseudo-random dither at the DC loop's input (a new LFSR bit every
    clock, as large as the loop's own level, low-passed by its 2 us filter)
    made the reading robust in the model: every reading lay between -35 and
    -44 dBFS at the three corners, both signs and 25 and 31.25 kHz above fc,
    before and after the third change. It cost up to 2 dB of SQNR at ff_hot
    (44.1 to 42.2 dB) and gained 1 to 2 dB at ss_cold. A square-wave dither
    at fs/128 or fs/256 did not help. The dither needs the test-mode LFSR
    running in normal mode and is not built.

    .. list-table::
       :header-rows: 1

       * - DC loop
         - Offset tone tt / ss_cold / ff_hot (dBFS)
         - SQNR tt / ss_cold / ff_hot (dB)
         - stable_cc6 tt / ss_cold / ff_hot (dBFS)
       * - 600/750 kohm, 3 pF (before)
         - -42.8 / -48.4 / -39.0
         - 42.5 / 40.4 / 44.1
         - -1.5 / -1 / -12.5
       * - Attempt 1: 600/840 kohm, range 1.5 times
         - -39.0 / -45.4 / -145.8
         - 45.3 / 42.7 / 43.8
         - -1.5 / -1 / -1.5
       * - Attempt 2: 1.5 pF, about 1 us
         - -44.2 / -51.2 / -50.1
         - 44.9 / 44.3 / 42.6
         - -1.5 / -1.5 / -1.5
       * - Attempt 3: 600/795 kohm, range 1.25 times (kept)
         - -40.0 / -41.7 / -45.8
         - 44.4 / 41.4 / 43.6
         - -1.5 / -1 / -2

    The attempts were run with ``signoff run signoff/khalba.toml --only =spec
    --items=model_offset_start`` on scratch copies of the tree after commit
    9c32377 with note 48's change, each with its one change to
    cells/khalba_dc_loop.spice; the first row is the clean-clone .ci/run of
    commit 9c32377.

The figures of the model rows at each stage are listed below, from
``signoff sim signoff/khalba.toml model`` on the states named (sqnr_db at
-6 dBFS, 65536 clocks; stable_cc6_dbfs the worse of Cc 6% above and below).

.. list-table::
   :header-rows: 1

   * - State
     - SQNR tt / ss_cold / ff_hot (dB)
     - stable_cc6 tt / ss_cold / ff_hot (dBFS)
     - Run
   * - Model as first agreed with the transistors (three-pole fits, kick)
     - 43.3 / 41.1 / 43.7
     - -1.5 / -1 / -12.5
     - commit 24b08ef, all three corners
   * - Attempt 1: sense Miller capacitor 55 fF, Rs 1.7 kohm, fast CMFB
       degeneration doubled
     - -- / -- / 44.2
     - -- / -- / -1.5
     - ff_hot only; sense_loop at ff_hot read cm_error_mv 22.8 against the
       20 mV row, so the change was not kept
   * - Attempt 2: sense Miller capacitor 75 fF, Rs 1.7 kohm, Miller zero
       resistor four times longer, slow CMFB pair 16/1
     - -- / 44.9 / 44.1
     - -- / -1 / -1.5
     - ss_cold and ff_hot; the tt block runs failed to converge (note 47),
       and sense_loop at tt read residue_pct 5.84 against the 5% row (see
       below), so the change was not kept
   * - Attempt 3: sense feedback capacitors 30% larger (11.35 um plates,
       Rf Cf about 23 ns), on the repaired comparator
     - 41.1 / 45.8 / 44.3
     - -1 / -1.5 / -1.5
     - all three corners, scratch copy of commit 852248d with make core;
       tt fell to 41.1 dB and the offset case lost its tone at ss_cold
       (-145 dBFS), so the change was not kept; the sense rows were not run
   * - Third change: the comparator repair made for offset_sigma (standard-Vt
       8/2 pair, offset-loop pair 1.2/3, standard-Vt precharge of the pair
       drains; kept, offset_sigma 1.77 mV at tt), not aimed at the SQNR
     - 42.5 / 40.4 / 44.1
     - -1.5 / -1 / -12.5
     - all three corners, clean-clone .ci/run of commit f9fbe63
   * - Fourth change: the DC loop's range 1.25 times larger (note 49, kept),
       aimed at the offset case
     - 44.4 / 41.4 / 43.6
     - -1.5 / -1 / -2
     - all three corners, scratch copy (note 49), and the same figures in
       the clean-clone .ci/run of commit 530d6b2

Before the attempts the model was used to find the loss. Setting the bridge
residual, the common-mode path, the DC loop and the comparator kick to zero,
one at a time or together, moved the SQNR by less than the spread of one
reading (about 1.5 dB, from the exact sense and driver poles); halving or
raising the sense and driver poles by 30% did the same. No modelled loss of
the circuit accounts for the gap to 45 dB, so the row stays unmet. Its
best figure at a single corner is 45.8 dB (attempt 3, ss_cold), where the
same attempt reads 41.1 dB at tt; no attempt holds 45 dB at all three
corners. The DC-loop changes of note 49 moved the SQNR by up to 3 dB at one
corner too, in both directions, and none held 45 dB at all three corners.

Read over eight tones from fc + 4 kHz to fc + 25 kHz (65536 clocks each,
model on the block parameters of the kept state), the loop averages 45.2,
44.5 and 43.9 dB at tt, ss_cold and ff_hot, and the row's tone at
fc + 10 kHz is among the lowest at every corner. Its third harmonic folds
back to fc - 30 kHz, inside the channel, where the resonator's loop gain is
lowest: that product reads -55.6, -49.0 and -60.5 dBFS and costs 1.2, 3.6
and 0.3 dB of the SQNR. Tones above fc + 10.4 kHz fold outside the channel
and read 45 to 48 dB at ss_cold. Switching off each modelled nonlinearity in
turn (driver slew, sense clip, comparator kick, driver common-mode kick,
bridge common-mode path) moved the product by 0.3 dB at most, so it belongs
to the 1-bit loop itself. The DC loop's ripple at fc costs about 2 dB of the
eight-tone mean at tt and ff_hot (47.1 and 45.8 dB with its level cut to 1%)
and nothing at ss_cold. A DC loop with a second pole would keep its range
and cut that ripple; it is not tried here.

The stable_cc6 row was missed at ff_hot before the DC loop's change
(-12.5 dBFS, no stable level with Cc 6% above C0) and met there by all
three sense-stage attempts (-1.5 dBFS), which were not kept for the rows
they broke. With the kept DC loop it reads -2 dBFS at ff_hot. Its reference,
the SQNR with Cc exactly at C0, moves by about 2 dB from one parameter set
to the next, so its margin is small either way.

The planted fault dc_loop_divider_swapped.patch turns the DC loop's level
over. In the model the tone is then gone at every corner (-304 dBFS, runs on
the block parameters with dcl_v negated), and on transistors the offset_start
bench holds the bit constant (offset_start_changes 0 at every corner on
the tree before note 49's change, ``signoff run signoff/khalba.toml --only
=spec --items=offset_start_changes`` on a patched copy, and 0 at tt after
it, ``signoff sim signoff/khalba.toml offset_start --corner tt``). Sign-off
judges it by model_offset_start, which missed without
the fault until note 49's change and so could not judge it before; a second
entry on offset_start_changes would add about eight minutes to each sign-off
run and is not made.

A second model fault, tests/faults/comparator_pair_swapped.patch, swaps the
gates of the comparator's input pair, which turns the loop's feedback over.
It first went uncaught, because the model's block runs stopped on a reading
taken after the test-mode entry (note 48). With that mended the model runs
away and stable_input reads -12.5 dBFS at every corner.

The residue row of the sense stage (residue_pct) is read with the resonator
connected. At tt the resonator's own current leaves 9 to 11 mV at the sample
against a bridge spike of about 100 mV, and in the present design the
spike's slow tail cancels most of it (at ss_cold, the old comparator's own
disturbance did; section 7). Attempts 1 and 2 settled the spike
itself faster (spike_residue_pct 3.1% at tt against 6.9%), which uncovered
the resonator's part and raised residue_pct. At ss_cold the spike alone
settles to 0.5% of its peak (spike_residue_pct, clean-clone run of commit
530d6b2), so the 5.7% there is the resonator's own current at the sample,
which no faster sense stage removes; at tt and ff_hot the spike alone
leaves 6.4% and 9.4%. The row reads the wrong figure for the settling it
was meant to bound. It is left as it is, since a row is not changed to
pass.

A third attempt aimed at the residue shortened Rf Cf by making the
feedback capacitors 20% smaller (8.9 um plates). It was run on the
schematic beside the unchanged schematic (``signoff sim
signoff/khalba.toml sense_loop --schematic``, scratch copies of commit
11ba0a6), because the extracted netlist does not follow a schematic change.

.. list-table::
   :header-rows: 1

   * - Sense stage (schematic)
     - residue_pct tt / ss_cold / ff_hot (%)
     - spike_residue_pct tt / ss_cold / ff_hot (%)
     - sense_pm tt / ss_cold / ff_hot (deg)
   * - As kept, 9.95 um plates
     - 0.96 / 9.41 / 3.22
     - 6.48 / 0.30 / 5.13
     - 74.6 / 87.9 / 64.5
   * - Attempt: 8.9 um plates
     - 2.70 / 13.05 / 2.97
     - 7.89 / 4.39 / 4.77
     - 66.3 / 78.9 / 57.3

The unchanged stage reads 9.4% at ss_cold on the schematic against 5.7%
extracted, and the attempt 13.1%, so the figure swings by several percent
with the layout's parasitics alone. The attempt was not kept. The row stays
on the pending list with these three attempts and the analysis above.

6. Model timing, integrating DC loop and measurements
-----------------------------------------------------

The model was held to the block runs' timing, the DC loop was made
integrating, and the stable-range, wrong-decision, agreement and residue
measurements were rebuilt. The failures met on the way are listed below.

50. **One step of delay a block.** Each block of the model updated its
    output once a nanosecond with a nonblocking assignment, and the next
    block read the previous step's value, so the chain DAC, summing node,
    driver, resonator, bridge and sense stage lagged by a step a block. The
    chain is now evaluated in signal order inside one always block, the DAC
    gives its mean current over each step from the exact time of its edge,
    and the driver and sense stage use a mid-point update. A copy of the
    model with the old one-step pipeline reads +1.0 ns at the driver output
    and +3.0 ns at the sense output in the timing check
    (tests/test_model_timing.py), which fails it.

51. **Comparator sampled a step late.** The model's comparator read the
    sense output of the last whole step, up to 0.54 ns early. It now carries
    the value on from the last two steps to its sampling instant.

52. **Driver fitted too fast from AC points.** The three-pole fit at 4, 8 and
    16 MHz put the driver's step zero crossing about 1 ns early at tt
    (14.19 ns against 15.1 to 15.2 ns), and the model's own linear step then
    hit the slew limit on every edge. The poles are now fitted to the DAC
    step in the time domain, and the slew is kept only where it binds by
    10%: the transistors do slew, at 30.5 V/us a side against a 37.8 V/us
    linear peak at tt. The driver's timing error is now under 0.25 ns and
    its residual under 0.9% at every corner.

53. **Brute-force sub-steps too slow for the logic bench.** Four sub-steps a
    nanosecond cut the explicit update's lead to 0.04 ns but made the
    Icarus correlator bench 4.7 times slower. A mid-point update with one
    sub-step leads by 0.08 ns and costs 1.8 times.

54. **Sense output at the trim code not carried.** At the nearest code the
    bridge leaves a few mV at the sense output, shaped by common-mode paths
    that the model's instant common-mode kick does not follow (the
    transistors' common mode peaks +25 mV about 15 ns into one edge and goes
    +9 then -18 mV on the other). The sense timing check therefore raises C0
    by 10% and lowers both pads by 0.2 pF, so the driver and the pins see
    their usual loads and the differential step dominates.

55. **Sense path fit missed at ss_cold and ff_hot.** With that step the
    transistors' sense response is 11% smaller and has a slower tail than
    the model's at ss_cold, at 5% and at 10% of C0 alike, so it is linear
    and not slewing. The sense stage's own step fit is within 0.65%
    (ss_cold) and 0.95% (ff_hot), a current into sp alone gives the same
    response as a differential one within 0.7%, and the bridge admittance's
    real part is small. The cause is open (model_timing_ns and
    model_fit_sense on the pending list).

56. **A counter DC loop too slow to simulate.** An 8-bit up-down counter
    with R-2R ladders, the first integrating loop, took about 570
    transistors and 67 s of CPU for 40 clocks, 26 times the charge pump's
    rate, and its 720-clock bench timed out. It was replaced by a charge
    pump of 49 devices.

57. **Held threshold drifted in test mode.** With only the pump's series
    switches off and the steering following d, the threshold drifted 162 uV
    over 76 clocks at ff_hot. The steering gates are now off too, and the
    series switches are 0.5 um long: under 1 uV at ff_hot and at most
    3.5 uV at any corner.

58. **Pump current and common mode.** Mirroring the bias block's vbp gave
    steps of 63 / 102 / 148 uV (ss_cold / tt / ff_hot), the common mode sat
    37 mV under mid-rail, and the first steps after a reset were 30% larger.
    The pump now takes its currents from its own common-mode feedback pair,
    whose tail is 19 um long: 79 / 103 / 140 uV.

59. **Start offset in reset.** With the pump running in reset the start
    sat at -0.7 mV (tt) and -1.3 mV (ss_cold), the pump current times the
    reset switches' resistance. The pump now stops in reset.

60. **Wrong-decision gain by bisection too slow.** A bisection of the
    comparator's threshold in the modulator deck needs a reset, and so an
    operating point of the whole modulator, at each step (about 20 s at tt).
    Two copies of the comparator alone, at plus and minus 0.1 V on their
    offset-loop pairs, now decide on a slow ramp during the modulator run,
    and the gain comes from their two thresholds. They turned over three
    times within 0.33 mV of threshold, so the threshold is the middle of
    that span, and a span over 1 mV is an error.

61. **Residue bench read one side of the bridge.** The first spike_residue
    bench set the residual on sp alone and read peaks of 71.6 and 18.2 mV
    for plus and minus 1.25% at tt, from the unequal sn arms of the drawn
    array. The residual is now set on sp less sn, which is what the trim
    minimises, and the bench then picks the modulator's code.

62. **Residue comparator followed the swap at ss_cold.** Deciding on a
    settled sense output near zero, the slow ss_cold comparator was decided
    by the swap that came during its regeneration, so its kick followed the
    swap. The comparator's threshold is now held 9 mV off (0.1 V on its
    offset-loop pair), and a run in which any decision changes fails.

63. **Kit flip-flop at ff_hot.** sky130_fd_sc_hd__dfxtp_1 alone kept a one
    after D fell, at ff_hot with a 0.5 ns step limit; it took the zero at
    0.2 ns. The residue bench runs at 0.2 ns.

64. **Operating points by the transient fallback.** Three causes were found
    by comparing each failed operating point with one solved with a 1e12 ohm
    shunt on every node. The balance plates of closed trim bits sat on off
    clamps alone; each now has a minimum nfet to sp that closes with its
    bit (cells/khalba_cc_array.spice and its layout). The benches opened the
    motional arm with a 5e12 ohm Rm, which left its two inner nodes with no
    DC path; they now scale Cm instead. The StrongARM's tail in the reset
    phase was held only by leakage; a 0.42/8 diode-connected nfet now holds
    it near 0.5 V (6 nA at tt, 51 nA at ff_hot). The comparator's SR latch,
    which holds through the reset phase with two stable states, is given its
    state by a node set in the benches, and the block runs of the model no
    longer need a shunt, so their check now fails any fallback. In the
    clean-clone run of commit 3159344 these still fell back: every
    sense_offset sample at ss_cold and one at ff_hot, four of ten trim
    samples at ff_hot, and the modulator, offset_start, sense_loop and
    spike_residue runs at ff_hot. In one trim sample a solve with the shunt
    fell back in the same analysis and reached the same point within 12 uV,
    so no further node without a DC path was found behind it.

65. **Sense residue on the drawn stage.** The new row spike_residue reads
    7.69 / 7.04 / 10.81% at tt / ss_cold / ff_hot on the extracted layout
    (5.24 / 2.26 / 5.50% on the schematic) against 5%. Three attempts were
    made and none was kept; the files are as they were before them.

    .. list-table::
       :header-rows: 1

       * - Attempt
         - spike_residue tt / ss_cold / ff_hot (%)
         - Run
       * - 1: Miller capacitors 75 fF (6 um plates), zero resistors 16 um,
           series resistors 5.67 um (about 1.7 kohm), slow CMFB pair 16/1
         - 2.06 / 1.51 / 2.55 on the schematic; sense_pm 95.1 / 106.6 /
           80.5 deg, sense_cm_pm 67.0 / 74.2 / 66.1 deg
         - ``signoff sim --schematic`` on scratch copies
       * - 2: the same change in the drawn stage, DRC and LVS clean
         - 3.22 / 10.26 / 5.68 extracted; sense_pm 84.7 deg, sense_cm_pm
           59.5 deg and residue_pct 14.6% at tt
         - ``signoff sim signoff/khalba.toml spike_residue``, one corner
           a run
       * - 3: attempt 2 with the input tracks mirrored (inp and inn 68.3
           and 65.0 fF, 5.24 and 5.45 fF to the first-stage outputs)
         - 3.13 / 10.26 / not run
         - the same bench at tt and ss_cold

    Split into a part that follows the residual's sign and one that does
    not, the late value is 0.63 and 1.70 mV at tt, 1.47 and -0.49 mV at
    ss_cold, and 0.09 and 2.82 mV at ff_hot. The faster stage moves the
    sign-following part by about -1.3 mV at every corner, which at ss_cold,
    where it was already negative, makes it larger. The other part, 1.3 mV
    at ss_cold (about 5% of the peak alone), comes from the sense inputs'
    common mode: after each swap it moves by about 3 mV and is still
    settling four clocks later, and the unequal ground loads of sp (with
    its 1 pF pad) and sn turn it into a differential step. With 1 pF added
    on sn it turned over to -1.69 mV, so about 0.4 pF would null it at
    ss_cold. Mirroring the inputs (attempt 3) left it unchanged. Balancing
    the ground loads of sp and sn, or the common-mode charge the bridge puts
    on them, is the next step and comes with the Cc array's repair (RV27).

The SQNR row was judged again on the repaired model (notes 50 to 55, the
integrating DC loop, and the SQNR read at no offset and at plus and minus
three sigma, the worst taken). Each state below was run with ``signoff sim
signoff/khalba.toml model model_level --corner tt,ss_cold,ff_hot`` on a
scratch copy of the working tree with that one change, drawn blocks
extracted. The attempts of section 5 were made on the earlier model and
stay recorded there.

.. list-table::
   :header-rows: 1

   * - State
     - sqnr tt / ss_cold / ff_hot (dB)
     - no offset (dB)
     - third-harmonic cost (dB)
     - stable_cc6 (dBFS)
     - Kept
   * - Before the attempts: sense stage as drawn, integrating DC loop
     - 43.9 / 43.0 / 43.4
     - 44.2 / 43.2 / 43.8
     - 2.1 / 2.8 / 0.9
     - -2 / -1.5 / -12.5
     - the starting point
   * - Attempt 1: the sense stage of the residue attempts (Miller
       capacitors 75 fF, zero resistors 16 um, Rs 1.7 kohm, slow CMFB pair
       16/1)
     - 43.3 / 41.1 / 44.2
     - 43.4 / 41.4 / 44.8
     - 2.8 / 4.8 / 1.2
     - -2 / -1.5 / -2.5
     - no: ss_cold falls to 41.1 dB, and the residue attempts that it comes
       from read 10.3% at ss_cold (note 65); it is the one state that meets
       stable_cc6 at ff_hot
   * - Attempt 2: DC-loop pump current halved (the pump's CMFB tail as two
       19 um devices in series), aimed at the ripple
     - 45.2 / 44.1 / 44.1
     - 45.6 / 44.6 / 44.1
     - 0.9 / 1.8 / 0.8
     - -3 / -1.5 / -12.5
     - no: the step falls to about 40 uV at ss_cold, under the 50 uV that
       offset_start needs, the bitstream mean reads 0.027 to 0.041 at
       ss_cold against the 0.01 row, and stable_cc6 is missed at ff_hot
   * - Attempt 3: sense feedback capacitors 30% smaller (8.33 um plates,
       Rf Cf about 13 ns at tt), aimed at the loop's delay
     - 45.5 / 44.3 / 41.0
     - 46.2 / 44.3 / 41.0
     - 0.6 / 0.5 / 2.8
     - -12.5 / -12.5 / -12.5
     - no: stable_cc6 is missed at every corner and ff_hot falls to 41 dB

The kept state, the first row, reads 44.2 / 43.0 / 43.8 dB in the
clean-clone ``.ci/run`` of commit 3159344, whose block runs no longer carry
the 1e12 ohm shunt; that alone moved the readings by up to 0.4 dB.

Before the attempts the model was used to find the loss, at ss_cold on the
block parameters of attempt 1. With the driver's slew limit, the
comparator's kick, the driver's common-mode kick, the bridge residual and
its common-mode term and the DC loop's step all set to zero, the row's tone
still read 44.05 dB, with 5.0 dB of it lost to the third harmonic, which the
row's tone at fc + 10 kHz folds to fc - 30 kHz inside the channel. The
DC loop's step alone, from zero to the drawn one, moved the tone by 0.8 dB
at most (tt). Poles of the sense stage 30% faster or slower moved
ss_cold from 41.4 to 44.1 and 43.7 dB and tt from 44.2 to 44.8 and 37.5 dB,
and the third-harmonic cost with them from 0.9 to 10.6 dB. The loss is
therefore the single-bit loop's own pattern at this tone, which any loop
parameter moves by several dB in either direction; averaged over five tones
from fc + 5 to fc + 25 kHz the loop reads 45.4 to 46.2 dB (figure
sqnr_tones_mean_db). None of the three attempts holds 45 dB at every corner,
so the row stays on the pending list with its best figure and this
analysis. The fourth-order mode is the way to margin.

On the repaired model stable_cc6 is missed at ff_hot (-12.5 dBFS: no level
from -12 dBFS up is stable with Cc 6% above C0). There the in-band noise
stays 16 to 17 dB above the exact-Cc run's at every level, with the sense
swing flat at 0.16 V, so the loop is not running away but loses about
17 dB of SQNR, where the 10 dB test (architecture section 7) calls it
unstable. Before the repair the row read -2 dBFS at ff_hot; the repaired
model's Cc-off runs move the bridge's common-mode term with the
differential one (RV17), which the earlier model did not. The same runs at
-6 dBFS under three sigma of offset make stable_named_levels miss at ff_hot
(three runs of six). Of the states in the table above only attempt 1 meets
stable_cc6 at ff_hot (-2.5 dBFS), and it was not kept for the reasons given
there; attempts 2 and 3 read -12.5 dBFS there too. The row stays on the
pending list with these three states.

The band-edge tone from rest (model_offset_start) is lost at ff_hot on the
repaired model (-246 dBFS, a bit pattern with nothing at the tone), with no
offset as well as with 6 mV of either sign, and with no DC loop at all
(model runs on the ff_hot block parameters with the DC loop's step set to
zero and to 0.5 to 4 times its value, and with the proportional loop's
parameters, which read -148.7 dBFS at +6 mV). At -40 dBFS the input is too
weak to break the second-order loop's limit cycle at this corner, whatever
the DC loop does. The row stays on the pending list; a dither, or the
fourth-order loop, is the way out.

The timing check misses at ss_cold (1.17 ns against 1 ns) and the sense
step's fit at ss_cold and ff_hot (8.6% and 6.4% against 2%), from the sense
path's response with C0 raised, which is 11% smaller and has a slower tail
on transistors than in the model at ss_cold (note 55). The driver's timing
and fit hold at every corner. Three forms of the sense check were tried
(note 54): the far end of the trim range, C0 raised by 5% and by 10%, the
last with the pads lowered; none holds at ss_cold.

Of the four planted faults, comparator_aux_swapped (aux_gain) and
testmode_rising_capture (logic_bench) were caught in the clean-clone run of
commit 3159344. comparator_pair_swapped now aims at stable_named_levels,
which misses at ff_hot without the fault, so sign-off could not judge it.
dc_loop_sign_turned aims at offset_mean; with d and db swapped the ff_hot
block runs reached their operating point only by the transient fallback,
which the block runs now refuse, so the row got no value at ff_hot and the
catch was not counted. At tt the patched model reads a mean of 0.678
against the 0.01 row (model_level on a patched copy). Both faults are on the
pending list.

7. Open items
-------------

The items below are known and stay open. Each one that affects a row is also
on the pending list, with its figure.

- The 45 dB SQNR row is missed by the model at every corner (sections 5
  and 6). The loss is the single-bit loop's own pattern at the row's tone,
  whose third harmonic folds into the channel; the fourth-order loop is the
  way to margin.
- stable_cc6, stable_named_levels and model_offset_start are missed at
  ff_hot on the repaired model (section 6). The Cc-off case loses about
  17 dB of SQNR there, and the band-edge tone from rest does not break the
  loop's limit cycle. A dither through the DC loop is the next step for the
  second.
- spike_residue is missed at every corner on the drawn layout (note 65);
  its sign-free part comes from the unequal ground loads of sp and sn. The
  old residue row (residue_pct) stays, read with the resonator connected.
- The model's sense path misses its timing and fit checks at ss_cold and
  ff_hot (note 55).
- Some benches still reach their operating point by ngspice's transient
  fallback, most of them at ff_hot and sense_offset at ss_cold (note 64).
- The drawn core's repairs (RV24 to RV30), the nets between blocks (RV22),
  the trim procedure's rejection rules (RV21) and the fourth-order mode
  (DR13 to DR15) are open (design review, sections 4 and 5).
- The driver's DC loop gain is still 27 to 32 dB, and its input pair is more
  than 90% steered for about 9.5 ns after each DAC edge (driver_loop, tt).
  The output stage now supplies the edge current and the settling meets its
  budget, but more first-stage gain cost extracted phase margin (25 kohm
  loads gave 52 degrees). Cfb of 0.15 pF would cut the steering to 7 ns at
  the cost of 49 ns settling at ss_cold.
- The driver draws 165 uA at ff_hot against its 150 uA budget (132 uA at tt,
  where the budget applies), and the DAC about 23 uA against 20 uA.
- The comparator's kick on the sense outputs grew from about 21 to 28 mV
  differential at tt with the standard-Vt pair; the model carries it.
- The comparator repair alone moved the sense residue at ss_cold from 3.7%
  to 5.7% (sense_loop, old and new comparator on one bench): the old
  comparator's own disturbance at its sampling edge, about -5 mV, had
  cancelled part of the resonator's +9 mV there. With the resonator
  disconnected the new comparator leaves 0.5% against 2.5%.
- sense_loop ties the offset-loop pair's gates to vcm, which the modulator
  does not, so its cm_error includes a kick path the modulator lacks. An
  offset-loop pair of 2/5 read 22.8 mV there at ff_hot, which is why the
  kept pair is 1.2/3.
- The sense amplifier is drawn as one 647 um row with separate dummy
  instances; a folded floorplan would be shorter and let the dummies abut.
- The test-mode bench's part C0 is built from the Cc_a plates plus the
  87 fF of drawn coupling as an ideal capacitor, so it tracks the MIM corner
  but not the extraction of the wiring.
- The whole-modulator and test-mode decks use ngspice's KLU solver (about a
  quarter faster); the other benches keep the default solver.
- The 300-clock benches run at reltol 1e-3, whose tolerance reads as noise
  in an SQNR (note 46); they read no SQNR.
- The sense residue at the ff_hot crossings reads 7.6% (section 4), with
  the same cause as at ff_hot.
