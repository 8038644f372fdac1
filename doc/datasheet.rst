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
decided. A DC loop low-passes the DAC drive (about 2 us) into a small
auxiliary pair of the comparator, so a constant bit moves the threshold
against itself by up to about 18 mV and a quantizer offset cannot hold the
bitstream constant.

2. Ports
--------

The top-level subcircuit is ``khalba`` in cells/khalba.spice. Its ports are
listed below in netlist order.

=========  =======  ==============================================================
Port       Dir      Description
=========  =======  ==============================================================
vdd        supply   1.7 to 1.9 V
vss        supply   ground
inp, inn   in       differential input; 0 dBFS = 0.5 V peak differential with a
                    1 kohm source per leg (input current equal to the DAC's)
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
valid    out  asserted with done when the sum is outside +/-4, else no decision
done     out  asserted after the settle wait and eight correlated DAC edges
=======  ===  ==================================================================

3. Operating conditions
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

The trim's range for the part's own C0 tolerance is given in section 6.

4. Blocks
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
khalba_comparator  StrongARM with lvt pair and auxiliary pair,     2.5 uA
                   NOR SR latch
khalba_dc_loop     600/750 kohm cross divider and 3 pF, shorted    2.6 uA
                   in test mode
khalba_dac         1-bit current steering, +/-5 uA a leg,          23 uA
                   cascoded halves
khalba_cc_array    Cc_a, Cc_b, Cd: 4 x 14.25 um plates plus 15 x   none
                   40 fF units each, T-gate trim, sn and sp
                   balance (drawn)
khalba_retime      kit flip-flops, mux, ten delay cells and DAC    4.8 uA
                   switch drivers
=================  ==============================================  ==========

5. Results
----------

The results below are from ``signoff run signoff/khalba.toml`` in ``.ci/run``
on a clean clone, with the driver, the sense amplifier and the Cc array as
extracted layout (capacitance only) and the other blocks as schematic, at
each corner. Rows marked (project) are the project's own limits; the
others are the specification's. The SQNR row is judged on the model, which
is not built yet, and the figure given is the 2048-clock transistor run of
``make long`` at tt.

==============================================  ============  =======  =======  =======
Figure                                          Limit         tt       ss_cold  ff_hot
==============================================  ============  =======  =======  =======
Bitstream tone, -6 dBFS input (dBFS)            -7 to -5      -5.90    -6.20    -5.93
Peak sense output (V differential)              0.6 max       0.030    0.035    0.038
Supply current, reference included (uA)         410 max, tt   280      250      316
Wrong decisions over 5 mV (project)             0             0        0        0
Start-up settling (us)                          5 max         2.0      2.1      2.0
Bit changes in the last 31 start-up clocks      4 min         8        22       20
Driver phase margin (deg)                       55 min        63.8     62.7     68.3
Driver CMFB phase margin (deg)                  55 min        90.0     86.4     94.4
Driver single-ended settling (ns, project)      60 max        31.5     35.7     32.6
Sense phase margin (deg)                        55 min        71.2     85.6     60.7
Sense CMFB phase margin (deg)                   55 min        65.2     70.9     65.0
Sense common-mode error (mV, project)           20 max        0.5      6.0      17.1
Sense residue after a DAC swap (%, project)     5 max         2.2      3.7      5.5
Feedthrough at 1.25 fc, worst sample (dB)       -40 max       -50.0    -47.2    -46.6
Test-mode signs right, every sample             2 min         2        2        2
Test-mode share, worst sample (project)         0.75 min      1.00     1.00     1.00
Bit changes from rest, 6 mV offset (project)    20 min        33       31       27
Comparator auxiliary gain (V/V, project)        0.05 to 0.12  0.089    0.084    0.097
Hold margin (ns, project)                       0.5 min       2.16     2.60     2.00
Decision before DAC edge (ns, project)          0 min         1.72     0.17     0.90
DAC half error (%, project)                     3 max         0.63     1.00     1.06
Common-mode kick bias (mV, project)             15 max        3.4      9.5      10.4
In-band SQNR, -6 dBFS (dB)                      45 min        41.4     --       --
==============================================  ============  =======  =======  =======

The modulator bench picks the trim code with an AC search in the deck, with
the motional arm opened (7, 1 and 14 at tt, ss_cold and ff_hot), and
measures full scale at the corner from the driver's input legs and a replica
of the DAC. The feedthrough row takes 10 mismatch samples at each corner
(codes 7, 2 and 14 in every sample), the test-mode and offset rows 3 and 20.
The offset of sense stage and comparator together and the sense residue at
ff_hot miss their project rows; both are on the pending list with their
figures.

Noise is not simulated. ngspice's devices are silent in transient, and the
estimate from .noise is not made yet.

6. Drawn core
-------------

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

The trim accepts a part whose C0 lies within about 3.2 to 3.5% of its
nominal 2 pF at the cap corners (ss_cold and ff_hot), and within about 14%
below and 19% above it at tt (trim bench, 10 samples, extracted array).

7. Test mode
------------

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
the seed 0x73) done is asserted. The DC loop is shorted while test_en is
high.

The sum is positive when the sense step follows the DAC edge, which happens
when C0 exceeds Cc. above is therefore asserted for a negative sum: above = 1
means Cc sits above C0, and the tester lowers the trim code. The LFSR stops
after eight edges, which alternate in direction, so any part of the sense
step that does not follow the edge direction (and a stuck comparator) sums
to zero. A sum inside +/-4 gives no decision (valid low): the bridge is then
within about a step of C0, or the comparator is stuck. Every entry into test
mode restarts the LFSR from its seed.

8. Run times
------------

The wall times of the runs of the last clean-clone ``.ci/run`` are listed
below, each run on one ngspice thread with up to eight runs at once, so they
are close to CPU times. A bench's ``minutes`` in signoff/khalba.toml is set
from them with margin for a loaded machine.

==============  =====  ================  =======
Bench           Runs   Wall time a run   minutes
==============  =====  ================  =======
modulator       3      945 to 1020 s     30
offset_start    3      478 to 591 s      30
testmode        9      573 to 673 s      40
sense_loop      3      533 to 570 s      25
driver_loop     3      333 to 402 s      8
startup         3      309 to 354 s      8
retime          3      168 to 173 s      10
comparator      3      43 to 46 s        5
bridge_balance  3      37 to 48 s        10
trim            30     29 to 61 s        6
dac             3      12 to 21 s        4
==============  =====  ================  =======

The whole ``.ci/run`` took about 50 minutes on 8 cores, over the 30-minute
aim. The extracted netlists cost about 1.6 times the schematics' time per
time point, and the test-mode runs carry two whole modulators with the
correlator co-simulated. ``make long`` takes about 60 CPU minutes with the
extracted blocks.
