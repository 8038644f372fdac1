# KHALBA

KHALBA is a 1-bit band-pass continuous-time delta-sigma modulator IP for the IF
of a low-power receiver on SKY130. It is clocked at 8 MHz, centred at
fc = fs/4 = 2 MHz, and digitises a 62.5 kHz channel at OSR 64 from a 1.7 to
1.9 V supply. Its loop filter is one off-chip MEMS resonator (Rm = 5 kohm,
Lm = 0.358 H, Cm = 17.7 fF, C0 = 2 pF). An on-chip capacitor bridge, trimmed
in 2% steps of C0, cancels the resonator's static capacitance, so the loop sees
the motional arm alone. A production test mode opens the loop, drives the DAC
with a slow PRBS and correlates the comparator against it, which tells the
tester which way to trim.

## Block diagram

The input current and the DAC current add at the driver's virtual ground. The
driver drives the resonator and the bridge differentially, the sense amplifier
turns the motional current into a voltage, the comparator samples it on the
rising clock edge, and a flip-flop retimes the decision onto the DAC one clock
later. A slow DC loop feeds the low-passed DAC drive back to a small second
input pair of the comparator, so a quantizer offset cannot hold the bit
constant.

```
          Rin       +--------+ dp      off-chip MEMS (Rm Lm Cm, C0)      sp +---------+   +------------+
 inp/inn --/\/\--+-->| driver |--o------------------------------------o-->|  sense  |-->| comparator |--> comp
                 |   |  Rfb   | dn  Cc_a dn->sp   Cc_b dp->sn   Cd dn->sn |  Rf, Cf |   | + SR latch |
      +-----+    |   +--------+--o------------------------------------o-->+---------+   +------------+
      | dac |----+                                                     sn          dc loop -->|aux
      +-----+<-- retime: dff on clk rise | dff on clk fall, mux on test_en, delay <-----------+
                                             ^ prbs from khalba_testmode (LFSR, correlator) <-- comp
```

## Results

The figures below come from the whole modulator and its blocks on transistors,
simulated from the schematics (no layout is drawn yet). They were made by
`signoff run signoff/khalba.toml`, except the start-up row, which comes from
`signoff sim signoff/khalba.toml startup --corner CORNER`.
Limits are the specification's, except the start-up row, which is the
project's own.

| Figure | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Bitstream tone at -6 dBFS (dBFS) | -7 to -5 | -6.18 | -6.60 | -6.23 | modulator |
| Peak sense output (V diff) | at most 0.6 | 0.078 | 0.129 | 0.034 | modulator |
| Supply current (uA) | at most 410 at tt | 239 | 223 | 258 | modulator |
| Trim code chosen in the deck | | 8 | 2 | 15 | modulator |
| Driver phase margin (deg) | at least 55 | 72.8 | 77.7 | 69.8 | driver_loop |
| Driver CMFB phase margin (deg) | at least 55 | 81.3 | 80.0 | 82.9 | driver_loop |
| Driver DAC-step settling to 1% (ns) | budget 60 | 46.9 | 60.3 | 37.5 | driver_loop |
| Sense phase margin (deg) | at least 55 | 80.9 | 95.7 | 71.7 | sense_loop |
| Sense CMFB phase margin (deg) | at least 55 | 64.6 | 70.7 | 66.8 | sense_loop |
| Sense Rf Cf (ns) | budget 18, 26 at ss_cold | 18.1 | 23.1 | 15.8 | sense_loop |
| Feedthrough at 1.25 fc, worst of 10 samples (dB) | at most -40 | -55.7 | -46.7 | -50.7 | trim |
| Test-mode signs right, each of 3 samples | at least 2 | 2 | 2 | 2 | testmode |
| Start-up settling (us) | at most 5 | 1.0 | 1.1 | 1.0 | startup |
| In-band SQNR at -6 dBFS (dB) | at least 45 | not built | not built | not built | model |

The real-number model, the agreement bench, the correlator's own bench, reset
test and OpenROAD flow, and the drawn core are not built yet. They are listed
in `signoff/pending` with every row that is not met, and CI prints that list.
The 45 dB SQNR row is expected to stay unmet with a second-order loop (see
doc/design_review.rst, finding DR1).

## Set-up and commands

The project needs these tools, found on the PATH:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; its last line is the verdict, and only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means that everything that failed is on the pending list) |
| ngspice 45 with XSPICE and the Icarus co-simulation library (`ivlng`) | every bench |
| Icarus Verilog 13 | the test-mode correlator, co-simulated |
| Python 3 with NumPy and pytest | measurements and their tests |
| SKY130A under `$PDK_ROOT` | device models and standard cells |

On a fresh machine, each of these two commands does all the set-up it needs
(Python packages from `requirements.txt`, the co-simulation build) and then
runs:

```
make typ      # the whole modulator at typical, 1.8 V, 27 C, 300 clocks
make check    # unit tests, then signoff run on every row, then the pending list
```

`.ci/run` calls `make check`. Other targets are `make corners` (modulator at
the slow and fast corners, and the comparator and the trim bench under
fixed-seed mismatch at every corner) and
`make testmode` (production test at every corner). `make core` and
`make model` are not built yet and fail with a plain message.

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.rst | ports, operating conditions, blocks, results, test mode, run times |
| doc/design_review.rst | the review of the architecture, with each finding's test or run |
| doc/design_notes.rst | each design failure with its cause and fix, and the open items |
