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

The part's own C0 tolerance has no trim range left, because the cap corners
of the on-chip arrays use the whole span (code 2 at ss_cold and code 15 at
ff_hot for a 2 pF part).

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

The results below are from the schematics, simulated with the kit's models
at each corner by ``signoff run signoff/khalba.toml`` (start-up by
``signoff sim signoff/khalba.toml startup --corner CORNER``). No layout is
drawn yet, so no figure is from an extracted netlist, and the model rows are
not built.

==========================================  ===========  =======  =======  =======
Figure                                      Limit        tt       ss_cold  ff_hot
==========================================  ===========  =======  =======  =======
Bitstream tone, -6 dBFS input (dBFS)        -7 to -5     -6.18    -6.60    -6.23
Peak sense output (V differential)          0.6 max      0.078    0.129    0.034
Supply current, reference included (uA)     410 max, tt  239      223      258
Driver phase margin (deg)                   55 min       72.8     77.7     69.8
Driver CMFB phase margin (deg)              55 min       81.3     80.0     82.9
Sense phase margin (deg)                    55 min       80.9     95.7     71.7
Sense CMFB phase margin (deg)               55 min       64.6     70.7     66.8
Feedthrough at 1.25 fc, worst sample (dB)   -40 max      -55.7    -46.7    -50.7
Test-mode signs right, every sample         2 min        2        2        2
Start-up settling (us)                      5 max        1.0      1.1      1.0
==========================================  ===========  =======  =======  =======

The modulator bench picks the trim code with an AC search in the deck, with
the motional arm opened, and measures full scale at the corner from the
driver's input legs and a replica of the DAC. The feedthrough row takes 10
mismatch samples at each corner, the test-mode row 3. The nearest trim code
is 7 at tt, 1 or 2 at ss_cold and 15 at ff_hot, so the trim span is used up by
the cap corners alone.

Noise is not simulated. ngspice's devices are silent in transient, and the
estimate from .noise is not made yet.

6. Test mode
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

7. Run times
------------

CPU times of one run of each bench, on one ngspice thread, are listed below.
The bench's ``minutes`` in signoff/khalba.toml is set from them with margin.

============  ===========  =================  =======
Bench         Corner       CPU time           minutes
============  ===========  =================  =======
modulator     tt           about 200 s        12
modulator     ss_cold      197 s              12
modulator     ff_hot       168 s              12
testmode      tt           285 s (two parts)  15
startup       tt           51 s               3
sense_loop    tt           77 s               5
driver_loop   tt           45 s               4
trim          tt           20 s a sample      2
retime        tt           92 s               5
comparator    tt           24 s               3
sense_offset  tt           1 s a sample       1
dac           tt           12 s               2
============  ===========  =================  =======

The last ``.ci/run`` on a clean clone took 14.7 minutes on 8 cores. Its
``signoff run`` spent 794 s on the rows (21 bench runs and 30 samples of the
trim bench) and 79 s on the planted fault's 30 trim runs.
