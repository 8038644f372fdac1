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
later. A DC loop integrates the DAC drive into a charge pump and feeds it
back to a small second input pair of the comparator, so a quantizer offset
cannot hold the bit constant and leaves no mean in the bitstream.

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

The figures below come from `signoff run signoff/khalba.toml` in the
clean-clone `.ci/run` of commit 3159344 (8 cores), with the driver, the sense
amplifier and the Cc array as extracted layout (capacitance only) and every
other block as schematic; the model rows come from the real-number model with
its parameters from block runs at each corner on the same netlists. Limits
are the specification's, except the rows marked (project). Every missed row
is on the pending list with its figure and the attempts made. Full scale is
the input whose current equals the DAC's, so its voltage follows the on-chip
input resistors (0.5 V peak differential with a 1 kohm source per leg at
tt). Tones in the bitstream are referred through the NRZ DAC's sinc, about
0.9 dB below the tone in the bitstream itself.

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| In-band SQNR at -6 dBFS, worst of no offset and +-3 sigma (dB) | at least 45 | 44.2 | 43.0 | 43.8 | model (missed) |
| Largest stable input (dBFS) | at least -3 | -1 | -1 | -1.5 | model |
| Largest stable input, Cc 6% off C0 (dBFS) | at least -6 | -1.5 | -1.5 | -12.5 | model (missed at ff_hot) |
| Unstable runs at the named levels under +-3 sigma (project) | 0 | 0 | 0 | 3 | model (missed at ff_hot) |
| Bitstream mean under +-3 sigma of offset (project) | at most 0.01 | 0.0004 | 0.0002 | 0.0002 | model |
| Band-edge tone at -40 dBFS from rest, 6 mV offset (dBFS, project) | at least -46 | -31.1 | -31.1 | -246 | model (missed at ff_hot) |
| Model timing against the block runs (ns, project) | at most 1 | 0.37 | 1.47 | 0.83 | model and transistors (missed at ss_cold) |
| Model sense-step residual (%, project) | at most 2 | 1.4 | 8.2 | 5.9 | model and transistors (missed) |
| Model peak sense output against transistors (dB) | -1 to 1 at tt | -0.32 | | | model and transistors |
| Model sampled sense rms against transistors (dB, project) | -1 to 1 at tt | 0.77 | | | model and transistors |
| Bitstream tone at -6 dBFS, referred through the NRZ DAC's sinc (dBFS) | -7 to -5 | -6.03 | -6.13 | -5.85 | transistors |
| Peak sense output (V diff) | at most 0.6 | 0.034 | 0.040 | 0.047 | transistors |
| Supply current (uA) | at most 410 at tt | 278 | | | transistors |
| Wrong decisions; decisions judged of 199 (project) | 0 | 0; 129 | 0; 140 | 0; 143 | transistors |
| Driver phase margin (deg) | at least 55 | 63.8 | 62.7 | 68.3 | transistors |
| Sense phase margin (deg) | at least 55 | 70.5 | 85.4 | 59.9 | transistors |
| Test-mode signs right, each of 3 samples | at least 2 | 2 | 2 | 2 | transistors with the correlator |
| Start-up settling (us) | at most 5 | 2.0 | 2.1 | 2.0 | transistors |
| Offset of sense stage and comparator, sigma of 20 (mV, project) | at most 2 | 1.59 | 1.57 | 1.72 | transistors |
| DC loop reach at the comparator input (mV, project) | at least 8 | 16.6 | 12.7 | 22.4 | transistors |
| DC loop step a clock (uV, project) | 50 to 155 | 103 | 79 | 140 | transistors |
| DC loop settling from rest (us, project) | at most 100 | 9.7 | 12.7 | 7.1 | transistors |
| Sense residue with the resonator connected (%, project) | at most 5 | 2.5 | 5.6 | 4.0 | transistors (missed at ss_cold) |

The bridge spike left one clock after a DAC swap (spike_residue, project,
at most 5%) reads 7.69 / 7.04 / 10.81% (missed). Feedthrough, the
correlator's bench and flow, and every other row are listed at every corner
in doc/datasheet.rst, section 6, from the same run.

## Set-up and commands

The project needs these tools, found on the PATH:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; its last line is the verdict, and only `SIGNOFF PASS` is signed off (`SIGNOFF OPEN` means that everything that failed is on the pending list) |
| ngspice 45 with XSPICE and the Icarus co-simulation library (`ivlng`) | every bench |
| Icarus Verilog 13 | the test-mode correlator, co-simulated, its bench and reset test |
| Verilator 5 | the real-number model's tone runs |
| OpenROAD-flow-scripts under `$FLOW_HOME`, with OpenROAD and Yosys | the correlator's place and route, timed at the slow and fast corners |
| Magic, with the kit's technology files | the drawn core |
| KLayout (Python module) | layout pictures for the datasheet |
| Python 3 with NumPy, matplotlib and pytest | measurements, plots and their tests |
| SKY130A under `$PDK_ROOT` | device models, standard cells and layout rules |

On a fresh machine, each of these two commands does all the set-up it needs
(Python packages from `requirements.txt`, the co-simulation build, the drawn
core) and then runs:

```
make typ      # the whole modulator at typical, 1.8 V, 27 C, 300 clocks
make check    # unit tests, the drawn core, signoff run on every configuration in signoff/, the pending list
```

`.ci/run` calls `make check`. The drawn blocks' own configurations run beside
the main one, on a core each. Other targets are listed below.

| Target | Runs |
|---|---|
| `make model` | the block runs and the real-number model at tt, ss_cold and ff_hot: SQNR with its spreads, stable range, the named levels under offset, the bitstream mean, the band-edge tone under an offset; every quoted model figure goes to build/model/figures.csv with the commit |
| `make model_case` | tests/cases/model_tt.params from the block runs at tt, for the logic bench and the tests |
| `make agreement` | the make typ modulator and the model with the same tone, trim code and window, at tt |
| `make logic` | the correlator's self-checking bench around the model, and its reset test |
| `make flow` | the stock OpenROAD flow on the correlator, timed at the slow and fast corners |
| `make corners` | the modulator at ss_cold and ff_hot, and the comparator and trim benches under fixed-seed mismatch at every corner |
| `make testmode` | the production test at every corner |
| `make long` | the modulator at tt for 2048 clocks after 100 at three tones on FFT bins, and the model over the same windows; build/long.txt names the run |
| `make noise` | the in-band noise estimate from .noise at tt |
| `make plots` | the loop-gain, model spectrum, SQNR against level and correlator plots in doc/ |
| `make crossed` | each block's shortest bench at six crossed corners (runs/crossed.toml), outside CI |
| `make core` | the drawn driver, sense amplifier and Cc array, as build/gds/CELL.gds |
| `make pictures` | doc/CELL.png from each drawn cell |

`signoff sim` ends with a non-zero status when a row that it judges is
missed. `make model` and `make plots` do not stop on a missed row; their
figure and plot scripts fail on any run that left no data.

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.rst | block diagram, ports, operating conditions, blocks, results at every corner, the model, test mode and trim procedure, C0 tolerance, noise estimate, drawn core, limits, run times |
| doc/design_review.rst | the review of the architecture, with each finding's test or run |
| doc/design_notes.rst | each design failure with its cause and fix, the SQNR runs, the crossed corners, the model and the attempts at the missed rows, and the open items |
