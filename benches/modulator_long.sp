KHALBA modulator, 2048 clocks with the tone on an FFT bin
* ------------------------------------------------------------------------------
* modulator_long.sp  --  whole modulator on transistors, 2048 clocks
* ------------------------------------------------------------------------------

* bin 515 of 2048 at 8 MHz, the bin nearest fc + 10 kHz
.csparam  level_db  = -6
.param    tone_hz   = 2011718.75
.csparam  tone_hz   = 2011718.75
.csparam  discarded = 100
.csparam  retained  = 2048

* The solver's tolerance acts like noise at the summing nodes: at the
* configuration's reltol of 1e-3 this record read 37.5 dB, at 1e-4 44.3 dB
* on the same circuit. The long run therefore tightens it, at about twice
* the CPU time.
.option reltol=1e-4

.include $ROOT/benches/modulator.inc
.include $ROOT/benches/modulator_run.inc

.end
