KHALBA modulator, -6 dBFS tone 10 kHz above fc
* ------------------------------------------------------------------------------
* modulator.sp  --  whole modulator on transistors, 300 clocks
* ------------------------------------------------------------------------------

.csparam  level_db  = -6
.param    tone_hz   = 2.01e6
.csparam  tone_hz   = 2.01e6
.csparam  discarded = 100
.csparam  retained  = 200

.include $ROOT/benches/modulator.inc
.include $ROOT/benches/modulator_run.inc

.end
