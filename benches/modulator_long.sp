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

.include $ROOT/benches/modulator.inc
.include $ROOT/benches/modulator_run.inc

.end
