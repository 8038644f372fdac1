khalba_sense loop phase margins
* ------------------------------------------------------------------------------
* sense_pm.sp  --  sense amplifier loop gains alone, for the drawn block
* ------------------------------------------------------------------------------

.include $ROOT/benches/sense_loop.inc

.end
