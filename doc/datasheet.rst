KHALBA datasheet
================

1. Description
--------------

KHALBA is a 1-bit band-pass continuous-time delta-sigma modulator on SKY130,
clocked at fs = 8 MHz and centred at fc = fs/4 = 2 MHz. It digitises a
62.5 kHz channel (1.969 to 2.031 MHz) at OSR 64. The loop filter is one
off-chip MEMS resonator between the pins dp and sp. Its static capacitance C0
is cancelled by an on-chip bridge of three trimmed MIM arrays: Cc_a from dn to
sp, Cc_b from dp to sn, and the dummy arm Cd from dn to sn. Cc_b and Cd are
equal, so sn receives no drive, and the residual at sp is C0 - Cc_a.

The input current (through Rin) and the DAC current add at the driver's
virtual grounds. The driver drives the resonator and the bridge from a low
impedance, the transimpedance sense stage turns the motional current into a
voltage, and a StrongARM comparator samples it on the rising clock edge. A
kit flip-flop retimes the decision on the next rising edge and steers the DAC,
so the NRZ pulse starts one clock after the sample. A '1' adds DAC current of
the sign of a positive input. With the two clocks of delay this is negative
feedback at fc. The DAC edge is delayed by ten kit delay cells (3 to 4% of a
clock), so that it reaches the sense output only after the comparator has
decided. A DC loop integrates the DAC drive in a charge pump and moves the
comparator's threshold, through a small auxiliary pair, by about 0.1 mV a
clock against each bit, over a range of 12.7 to 22.4 mV. A quantizer offset
within that range can neither hold the bitstream constant nor leave a mean
in it.

A real-number SystemVerilog model of the loop, whose parameters come from
block runs at each corner, judges the SQNR and stability rows (section 7).
The test-mode logic khalba_testmode is synthesisable SystemVerilog and goes
through the kit's OpenROAD flow.

2. Block diagram
----------------

The signal path is shown below. The input current and the DAC current add
at the driver's virtual grounds; the comparator's decision is retimed onto
the DAC one clock after its sample, and the DC loop feeds the integrated DAC
drive to the comparator's auxiliary pair.

::

            Rin       +--------+ dp      off-chip MEMS (Rm Lm Cm, C0)      sp +---------+   +------------+
   inp/inn --/\/\--+-->| driver |--o------------------------------------o-->|  sense  |-->| comparator |--> comp
                   |   |  Rfb   | dn  Cc_a dn->sp   Cc_b dp->sn   Cd dn->sn |  Rf, Cf |   | + SR latch |
        +-----+    |   +--------+--o------------------------------------o-->+---------+   +------------+
        | dac |----+                                                     sn          dc loop -->|aux
        +-----+<-- retime: dff on clk rise | dff on clk fall, mux on test_en, delay <-----------+
                                               ^ prbs from khalba_testmode (LFSR, correlator) <-- comp

3. Ports
--------

The top-level subcircuit is ``khalba`` in cells/khalba.spice. Its ports are
listed below in netlist order.

=========  =======  ==============================================================
Port       Dir      Description
=========  =======  ==============================================================
vdd        supply   1.7 to 1.9 V
vss        supply   ground
inp, inn   in       differential input; 0 dBFS is the input whose current into
                    the summing nodes equals the DAC's, 0.5 V peak differential
                    with a 1 kohm source per leg at tt
ibias      in       10 uA reference current into the part
clk        in       8 MHz clock
dp         inout    resonator drive pin
sp         inout    resonator sense pin
trim[3:0]  in       Cc code, static; Cc = C0 (0.85 + 0.02 code) at typical
test_en    in       production test mode
rst_n      in       logic reset (test-mode flip-flop)
prbs       in       test-mode DAC bit from khalba_testmode
comp       out      comparator decision (SR latch)
bit        out      retimed bitstream
=========  =======  ==============================================================

The test-mode logic khalba_testmode (rtl/khalba_testmode.sv) has the ports
below.

=======  ===  ==================================================================
Port     Dir  Description
=======  ===  ==================================================================
clk      in   8 MHz clock
rst_n    in   asynchronous reset, active low
test_en  in   starts the sequence when asserted
comp     in   comparator decision, captured on the falling clock edge
prbs     out  DAC bit; a 7-bit LFSR advanced once every four clocks
above    out  asserted when Cc sits above C0 (meaningful while valid is high)
valid    out  asserted with done when the sum is 4 or more in size, else no decision
done     out  asserted after the settle wait and eight correlated DAC edges
=======  ===  ==================================================================

4. Operating conditions
-----------------------

The corners at which every row is simulated are given below. Resistor and
capacitor corners move with the process corner.

=======  =======  =======  ======  ============
Corner   Process  Supply   Temp    Res and cap
=======  =======  =======  ======  ============
tt       tt       1.8 V    27 C    typical
ss_cold  ss       1.7 V    -40 C   high
ff_hot   ff       1.9 V    85 C    low
=======  =======  =======  ======  ============

Full scale is defined by current, so its voltage follows the on-chip input
resistors over the corners, while the DAC current follows the external
reference. Every dBFS figure in this datasheet is referred to its own
corner's full scale. The modulator bench prints it as fullscale_v, and the
figures below are from that bench in the clean-clone ``.ci/run`` of commit
8691417, with the driver, the sense amplifier and the Cc array as extracted
layout (capacitance only) and the other blocks as schematic.

=======  ================================================
Corner   Full scale, 1 kohm source a leg (V peak diff)
=======  ================================================
tt       0.502
ss_cold  0.542
ff_hot   0.451
=======  ================================================

The trim's range for the part's own C0 tolerance is given in section 9.

5. Blocks
---------

Each block is a transistor-level subcircuit in its own file under cells/.
Currents are quiescent figures at tt from each block's bench.

=================  ==============================================  ==========
Subcircuit         Job                                             Current
=================  ==============================================  ==========
khalba_bias        10 uA reference mirror with cascoded nmos       13.5 uA
                   mirror, vbp and mid-rail vcm
khalba_driver      two-stage summing driver, resistive-load first  132 uA
                   stage, class-AB output, Rin 49 kohm, Rfb
                   50 kohm, Cfb 0.1 pF, CMFB (drawn)
khalba_sense       TIA, 48/2 lvt pair, Rs 1.2 kohm, Rf 100 kohm     86 uA
                   (x4 in test mode), Rf Cf 18 ns, tail-trim
                   CMFB, start-up circuit (drawn)
khalba_comparator  StrongARM with a standard-Vt 8/2 pair and a     2.6 uA
                   1.2/3 auxiliary pair, NOR SR latch
khalba_dc_loop     charge pump of about 22 nA into 2 x 5 pF, its   1.6 uA
                   own CMFB, held in test mode, mid-range on
                   reset
khalba_dac         1-bit current steering, +/-5 uA a leg,          23 uA
                   cascoded halves
khalba_cc_array    Cc_a, Cc_b, Cd: 4 x 14.25 um plates plus 15 x   none
                   40 fF units each, T-gate trim, sn and sp
                   balance (drawn)
khalba_retime      kit flip-flops, mux, ten delay cells and DAC    4.8 uA
                   switch drivers
=================  ==============================================  ==========

The loop gains of the driver and the sense amplifier at the three corners
are plotted below, from the driver_loop and sense_loop benches (``make
plots`` on the tree of commit 18dd75f). Their phase margins are the rows
driver_pm and sense_pm of section 6.

.. image:: driver_loop_gain.png
.. image:: sense_loop_gain.png

6. Results
----------

The table below holds every row of the specification and of the project
at every corner where it is judged, with the worst sample where a row takes
mismatch samples. The figures come from ``signoff run signoff/khalba.toml``
in the clean-clone ``.ci/run`` of commit 3159344. The source
column tells how each figure was made: "transistors" is the whole modulator
or a block bench in ngspice with the driver, the sense amplifier and the Cc
array as extracted layout (capacitance only) and the other blocks as
schematic; "model" is the real-number model of section 7 with its parameters
from block runs at that corner on the same netlists; "logic" is the
correlator's RTL in Icarus or its routed netlist in OpenROAD. Rows named in
signoff/pending are unmet, with the reason given there. The tone rows
(function_typ, function_corners and model_offset_start) give the bitstream's
tone times the NRZ DAC's sinc(fin/fs), which is 0.90 (-0.91 dB) at fc, so
they read about 0.9 dB below the tone in the bitstream itself. A decimator's
gain must be set from the bitstream rather than from these rows.

.. include:: results.rst

The modulator bench picks the trim code with an AC search in the deck, with
the motional arm opened, and measures full scale at the corner from the
driver's input legs and a replica of the DAC. The feedthrough row takes 10
mismatch samples at each corner, the test-mode rows 3 and the offset row 20.

7. Real-number model
--------------------

The model is real-number SystemVerilog, one module a block, under model/.
The analog blocks are evaluated in signal order within each 1 ns step, so
the chain adds no delay of its own, and the DAC's mean current over a step
follows the exact time of its edge. The comparator samples between steps,
and the retime flip-flops, the DC loop and the test-mode logic run on the
clock's edges. The equations are listed
below, with the differential quantities taken P minus N.

==========  =====================================================================
Block       Equation
==========  =====================================================================
input       i_in = v_in / (2 R_leg), R_leg the input leg with its 1 kohm source
DAC         i_dac = +-I_D, a linear ramp of the measured 10 to 90 % edge time,
            centred on the measured zero crossing, averaged over each step
driver      b x'' + a x' + x = G_d (i_in + i_dac), c v_d' + v_d = x, poles fitted
            to the DAC step, each output held to the fitted slew where it binds;
            a common-mode kick on each DAC edge, decaying with its measured time
resonator   Lm i_m' = v_dp - (Rm + R_s) i_m - v_Cm, Cm v_Cm' = i_m, with R_s the
            sense input's series resistance
bridge      i_sp - i_sn = i_m + dC (v_dp - v_dn)'/2 + dC_cm ((v_dp + v_dn)/2)',
            dC the residual at the trim code, dC_cm the common-mode imbalance,
            which moves with dC by the slope fitted over the codes
sense       b x'' + a x' + x = G_s (i_sp - i_sn)/2, c v_s' + v_s = x, clipped at
            the output swing; the test-mode set of G_s, a, b, c when test_en is
            high
comparator  decision on v_s + v_kick against the offset plus the auxiliary
            pair's gain times the DC loop's output, sampled a measured delay
            after clk; a regeneration kick of each sign on the sense outputs
DC loop     v_aux(n+1) = v_aux(n) -+ dV each clock against the bit, within the
            measured range, held in test mode, mid-range on reset
retime      bit = the previous clock's decision; the DAC follows bit in normal
            mode and the falling-edge PRBS flip-flop in test mode
==========  =====================================================================

The parameters come from short block runs at the corner, made inside the
model bench by scripts/model_params.py on the same netlists as every other
bench (extracted driver, sense amplifier and Cc array). Each block sees the
loads it has in the modulator. The runs take about one CPU minute a corner.

================  ===============================================================
Deck              Parameters
================  ===============================================================
bridge.sp         dC and dC_cm at every code, AC at 2.5 MHz, motional arm open;
                  the trim code is the one with the smallest dC
frontend.sp       R_leg, I_D, the driver's and the sense stage's transimpedance
                  at 10 kHz, their poles fitted to a DAC step and a current
                  step in the time domain (both modes of the sense stage), R_s,
                  the sense clip level, the driver's slew and common-mode kick
decision.sp       comparator polarity, offset and auxiliary gain by bisection
                  over clocked decisions, decision and sample delays, retime
                  polarity and DAC edge time in both modes
kick.sp           the comparator's kick of each sign on the sense outputs, its
                  time and decay
step.sp           the DAC step through the retime block at the driver and sense
                  outputs, for the timing check
dc_loop.sp        the DC loop's step a clock, range and start
================  ===============================================================

Python (scripts/model.py) reads the bitstream. The SQNR is read with the
tone on the FFT bin nearest fc + 10 kHz, 65536 clocks after 4096, a Hann
window, the tone's bin and one each side as signal and every other bin of
fc +- 31.25 kHz as noise. It is read with no quantizer offset and with
plus and minus three sigma (6 mV, three times the offset_sigma row's bound),
and the worst is the row's figure. Beside it the bench prints, gating
nothing, the SQNR with the DAC edge 1 ns earlier and later, over five tones
from fc + 5 to fc + 25 kHz, the cost of the third harmonic that the row's
tone folds to fc - 30 kHz, and the scatter of eight 2048-clock windows.

A run is stable when its sense output stays within 0.6 V differential (read
every nanosecond) and its in-band noise, the tone's bins left out, is within
10 dB of the noise at -6 dBFS with Cc exactly at C0. The test does not
depend on the input level. The stable range is found by runs of 4096 clocks
after 4096 at every level from -12 dBFS up in 0.5 dB steps; a level whose
short run fails is run again for 16384 clocks, and the figure is the highest
level below which every level is stable, confirmed by a 16384-clock run.
The same is read with Cc set 6% above and 6% below C0, and the worse is the
figure. The rows' own levels (-3 dBFS, and -6 dBFS with Cc 6% off) are run
again at plus and minus three sigma of offset, and a failure there sets the
figure half a step below the row's level. The model_level bench repeats
those runs on its own (row stable_named_levels), reads the bitstream's mean
at -6 dBFS under the same offsets (row offset_mean), and runs the RV4 case:
the model from rest at -40 dBFS at fc + 31.25 kHz with 6 mV of either sign,
reading the tone in the bitstream (row model_offset_start).

The model_timing bench holds the model to the block runs. A DAC step is
made on transistors through the retime block with the motional arm open
(benches/model/step.sp) and in the model, and the timing of the driver
output's zero crossing and of the sense output's step, and the rms residual
of each step, are compared (rows model_timing_ns, model_fit_driver,
model_fit_sense). The sense step is taken with C0 10% above the bridge and
the pads 0.2 pF smaller, because at the trim code the few mV left are shaped
by common-mode paths that the model does not follow.

The agreement bench runs the make typ modulator on transistors at tt, then
the model with the same tone, trim code and window. It compares the peak
sense output (the specification's row, agreement) and, because the
comparator's regeneration kick sets much of that peak, the rms of the
sense voltage sampled at the comparator's instants before its kick (project
row agreement_sampled), and prints the ones share of both. Both rows are
within 1 dB in the clean-clone ``.ci/run`` of commit 3159344: the peak
reads -0.32 dB (33.1 against 34.3 mV), the sampled rms +0.77 dB (5.45
against 4.99 mV), and the ones share is 0.505 against 0.500.

``make long`` runs the modulator on transistors for 2048 clocks after 100 at
three tones on FFT bins, at the reltol of 1e-4 that an SQNR read from a
transient needs (design notes, note 46), and the model over the same
windows, and writes both with their spread to build/long.txt. It takes
about three CPU hours and was not run on this revision. The last long run,
at one tone on the circuit of commit 18dd75f, read 43.6 dB on transistors
against 46.0 dB in the model. A 2048-clock record has 16 bins in the
channel, so one reading scatters by several dB: the model bench prints the
spread of eight consecutive 2048-clock windows (sqnr_2048_min_db,
sqnr_2048_max_db), which read 44.5 to 48.4 dB at tt and 41.9 to 48.0 dB
over the three corners in the same run.

The plots below were made by ``make plots`` on the tree of commit 18dd75f
from the model's runs: the bitstream spectrum at -6 dBFS at tt, and the SQNR
against input level at the three corners (16384 clocks a level).

.. image:: model_spectrum.png
.. image:: model_sqnr.png

8. Test mode and trim procedure
-------------------------------

With test_en asserted the loop is opened. The correlator holds the DAC still
for 4096 clocks, so any ringing from normal operation decays (the resonator's
time constant is 143 us), then runs its LFSR, advancing once every four clocks
so that each bit lasts one resonator period and the drive has a null at fc.
A falling-edge flip-flop retimes the bit onto the DAC. The residual C0 - Cc_a
puts a sense step of its own sign after each DAC edge, and the comparator
takes it at the next rising edge. test_en multiplies Rf by four, so the step
survives the 62.5 ns to the sample. The correlator captures comp on the
falling edge, half a clock after the decision, and pairs it with the direction
of the DAC edge launched a clock earlier. After eight edges (36 clocks from
the seed 0x73) done is asserted. The DC loop is held while test_en is
high.

The sum is positive when the sense step follows the DAC edge, which happens
when C0 exceeds Cc. above is therefore asserted for a negative sum: above = 1
means Cc sits above C0, and the tester lowers the trim code. The LFSR stops
after eight edges, which alternate in direction, so any part of the sense
step that does not follow the edge direction (and a stuck comparator) sums
to zero. A sum inside +/-4 gives no decision (valid low): the bridge is then
within about a step of C0, or the comparator is stuck. Every entry into test
mode restarts the LFSR from its seed.

A tester finds the trim code with the test mode, before the loop is run:

1. Hold rst_n low, then release it, with the clock running and test_en low.
2. Set trim[3:0] to the middle code, 8.
3. Assert test_en and wait for done (4096 settle clocks and about 36 more).
4. If valid is low the code is within about a step of C0: keep it. If above
   is high, Cc sits above C0, so lower the code by one; if above is low,
   raise it by one.
5. Drop test_en for at least one clock and repeat from step 3 until above
   changes or valid falls. Of the two codes on either side of the change,
   keep the one that gave valid low, else the lower one.
6. Drop test_en. The loop runs from the next clock.

Each entry restarts the LFSR and the settle wait, so every measurement sees
the same pattern. The plot below is the correlator's sum against the Cc
error, from the model in test mode with the correlator's RTL
(scripts/correlator_sweep.py, tt parameters). The model has no offset or
noise, so the sum is +8 or -8; it turns between 0 and +2% of C0 because the
motional arm adds a bias of about 1% of C0.

.. image:: correlator_sum.png

9. Trim range and C0 tolerance
------------------------------

The trim accepts a part whose C0 lies within about 3.2 to 3.5% of its
nominal 2 pF at the cap corners (ss_cold and ff_hot), and within about 14%
below and 19% above it at tt (trim bench, 10 samples, extracted array).

10. Noise estimate
------------------

ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise of the clocked modulator is an estimate from .noise
on the open loop. It is not a row of the specification. The bench
benches/noise.sp holds the signal path as in khalba: the bias, the driver,
the DAC held at d = 1, the Cc array at the trim code nearest C0 (searched in
the deck as in the modulator bench), the resonator with its 1 pF pads, the
sense stage, and the comparator held in precharge as its load. One
differential source feeds the inputs through 1 kohm a leg. The .noise
analysis runs from that source to the differential sense output over the
channel, fc +/- 31.25 kHz in 501 points.

ngspice's own band totals come out nan on a band this narrow, because its
power-law step between points overflows. The deck therefore writes every
device's noise spectrum, and scripts/noise.py integrates them, groups the
devices by their instance in the deck, and checks that the groups add up to
the total. The bench fails if the first of the driver's input resistors
(res_high_po) makes no noise.

The noise at the sense output is referred to the input in two ways. The
first divides it by the gain at fc, measured by an AC run. The second refers
it frequency by frequency, as .noise does. The second is the estimate that
applies to the closed loop. Noise at the sense output reaches the comparator
as the quantisation error does, so the loop shapes it in the same way, and
its input-referred part grows towards the channel edges where the
resonator's gain falls. For noise that enters ahead of the resonator, such
as the driver's, the first counts only the part inside the resonator's
peak.

The figures below are from one run of ``signoff sim signoff/khalba.toml
noise --corner tt``, the command of ``make noise``, with the driver, the sense
amplifier and the Cc array as extracted layout (capacitance only) and the
other blocks as schematic. The bench was not run at ss_cold or ff_hot.
Full scale is measured in the deck as in the modulator bench, and dBFS is
referred to a full-scale sine.

================================================  ===========
Figure                                            tt
================================================  ===========
Trim code chosen in the deck                      7
Full scale (V peak differential)                  0.502
Gain, input to sense output at fc (V/V)           6.28
Output noise over the channel (uV rms)            171
Input noise through the gain at fc (uV rms)       27.3
Input noise through the gain at fc (dBFS)         -82.3
Input noise, frequency by frequency (uV rms)      106
Input noise, frequency by frequency (dBFS)        -70.5
Input resistor segment, at the output (uV rms)    9.83
================================================  ===========

The shares of the noise power by block are listed below, at the output
and referred to the input frequency by frequency. The share at the output is
also the share of the input noise through the gain at fc.

====================  ============  ============  =============
Group                 Instances     Output        Per frequency
====================  ============  ============  =============
Sense stage           xsense        59.4%         72.9%
DAC, held             xdac          21.8%         14.5%
Bias                  xbias         11.0%         7.3%
Driver                xdriver       7.4%          4.9%
Bridge and resonator  xbridge, Rm   0.31%         0.25%
Source resistors      rinp, rinn    0.03%         0.02%
Comparator            xcomparator   below 0.01%   below 0.01%
====================  ============  ============  =============

A -6 dBFS tone at the 45 dB SQNR limit leaves the in-band quantisation noise
at -51 dBFS. The frequency-by-frequency estimate is 19.5 dB below that and
would lower the SNR at the limit by about 0.05 dB. The estimate through the
gain at fc is a further 12 dB lower, because it refers the sense stage's
noise at the channel edges through the gain at the peak.

The estimate leaves out what the open loop cannot show. The DAC is held, so
the bitstream's switching of its current noise, which moves the DAC's 1/f
noise into the channel, is not included. The comparator is a load in
precharge, so the noise of its decision is not included either, and neither
are clock jitter and the folding of wide-band noise by the sampling. The
sense stage and the DAC carry most of the estimate, so those are the blocks
to look at first should a transient noise run or a measured part show more.

11. Drawn core
--------------

The driver, the sense amplifier and the Cc array are drawn by one Magic
script, layout/khalba_core.tcl, with the kit's device generators
(``make core`` writes build/gds/CELL.gds). Each passes the kit's KLayout DRC
deck and Magic's full rules with no error, and matches its schematic in LVS
(``signoff run signoff/CELL.toml``). The extracted netlists, capacitance
only, replace the schematics in every bench of signoff/khalba.toml. The
areas are signoff's bounding-box figures.

================  ==========  ===============  =============================================
Cell              Area (um2)  Wiring (fF)      Matching
================  ==========  ===============  =============================================
khalba_driver     10526       488              input pair common-centroid with dummies
khalba_sense      38808       see report       input pair common-centroid with dummies, the
                                               two feedback chains mirrored about the pair
khalba_cc_array   28080       1881             fixed plates and units of all three banks in
                                               one common-centroid pattern with a dummy ring
================  ==========  ===============  =============================================

The pictures below are made from the GDS by scripts/layout_png.py
(``make pictures``).

.. image:: khalba_driver.png
.. image:: khalba_sense.png
.. image:: khalba_cc_array.png

12. Limits of the design
------------------------

- The model does not meet the 45 dB SQNR row at any corner; the loop reads
  43.0 to 43.9 dB at -6 dBFS and fc + 10 kHz, 65536 clocks, the worst of no
  offset and three sigma of either sign, and 44.5 to 45.6 dB averaged over
  five tones from fc + 5 to fc + 25 kHz. The third harmonic of the row's
  tone folds back into the channel at fc - 30 kHz, and that loss stays with
  every modelled nonlinearity removed, so it belongs to the single-bit
  loop. Three attempts on the repaired model and three on the earlier one
  did not hold 45 dB at every corner (design notes, sections 5 and 6). The
  49 dB stretch row needs the fourth-order loop.
- With Cc 6% above C0 the model loses about 17 dB of SQNR at ff_hot, so
  stable_cc6 is missed there, and the trim should be kept within a few
  percent of C0.
- From rest under a 6 mV quantizer offset the band-edge tone at -40 dBFS is
  found at tt and ss_cold but not at ff_hot, where the loop holds a limit
  cycle with nothing at the tone, with or without the DC loop. A
  pseudo-random dither is the way out and is not built.
- The corner spread of the MIM plates uses most of the trim span, so little
  range is left for the part's own C0 tolerance at the cap corners
  (section 9).
- The bridge spike left one clock after a DAC swap is over its 5% project
  row at every corner on the drawn layout, mostly from the unequal ground
  loads of sp and sn (signoff/pending).
- The model's sense path is 1.2 ns off the transistors' at ss_cold, and its
  step fit misses its 2% bound at ss_cold and ff_hot.
- The comparator, DAC, bias, DC loop and retime blocks are schematics; only
  the driver, the sense amplifier and the Cc array are drawn.
- Noise is an estimate from .noise on the open loop (section 10), not a
  transient result.
- An SQNR read from a transient run needs reltol 1e-4: at the 1e-3 of the
  300-clock benches the solver's tolerance reads as noise of about
  -48 dBFS at the summing nodes.

13. Run times
-------------

The clean-clone ``.ci/run`` of commit 3159344, with nothing beside it on
8 cores, spent 3162 s on the rows of signoff/khalba.toml alone, against the
30 minutes that CI aims at for the whole run. The model benches now run
their tone runs four at a time with the spreads and offsets of section 7,
offset_sigma runs 20 samples at each corner, and the model_timing,
model_level, dc_loop and spike_residue benches are new; the test-mode runs
and the three whole modulators still set the critical path. The table below
is from the earlier run of commit 852248d and was not remade for this one.

The wall times of the runs of the clean-clone ``.ci/run`` of commit 852248d
are listed below. Each run is one ngspice thread (the flow takes two cores),
with up to eight runs of the main configuration at once and the drawn
blocks' own configurations beside them on a core each, so the longest runs
are stretched by the load. A bench's ``minutes`` in signoff/khalba.toml is
set from them with margin.

==============  =====  ================  =======
Bench           Runs   Wall time a run   minutes
==============  =====  ================  =======
testmode        9      920 to 1163 s     40
agreement       1      502 s             40
modulator       3      422 to 443 s      30
offset_start    3      258 to 285 s      30
model           3      191 to 267 s      20
sense_loop      3      225 to 272 s      25
flow            1      186 s             20
retime          3      123 to 126 s      10
startup         3      109 to 133 s      8
driver_loop     3      71 to 126 s       8
logic           1      86 s              5
trim            30     27 to 74 s        6
comparator      3      35 s              5
bridge_balance  3      26 to 33 s        10
sense_offset    20     9 to 19 s         3
dac             3      15 to 16 s        4
==============  =====  ================  =======

The whole ``.ci/run`` of commit 852248d took 23.5 minutes on 8 cores, with
one other simulation running beside it on the same machine. The run of
commit f9fbe63, with the same figures and nothing beside it, took 18.6
minutes; the run of commit fe8913d took 30.1 minutes with four beside it.
The run of commit 530d6b2, with nothing beside it, took 22.6 minutes: 744 s
for the rows and 593 s for the planted faults, two of which now run the
model bench at every corner. In the rows the test-mode runs, two whole
modulators with the correlator co-simulated, set the critical path. ``make long`` takes about 60 CPU minutes at tt with
its reltol of 1e-4.
