khalba driver loop phase margins
* ------------------------------------------------------------------------------
* driver_pm.sp  --  driver loop gains alone, for the drawn driver
* ------------------------------------------------------------------------------

.include $ROOT/benches/driver_loop.inc

.end
