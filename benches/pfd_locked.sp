pfd_locked bench: net pump charge at the locked reference lead

* ============================================================================
* pfd_locked.sp   Detector and pump charge at the locked lead
* ============================================================================
.include benches/pfd_fixture.spice

.control
set num_threads=1
op

* bleed charge of one cycle at zero offset, filter held at 0.6 V
tran 10p 16n
meas tran q_zero integ i(vsense) from=8n to=16n
let charge_zero_fc = 1e15*q_zero
print charge_zero_fc
set plot_zero = $curplot

* Locked point: ref leads by 1 ns and the filter is free. The net charge of
* the fifth cycle is compared with the charge at zero offset (the bleed).
alter rhold r = 1e12
alterparam offset = 1n
reset
tran 10p 40n
meas tran q_locked integ i(vsense) from=32n to=40n
let locked_charge_fc = 1e15*q_locked
let locked_charge_pct = 100*locked_charge_fc/abs({$plot_zero}.charge_zero_fc)
print locked_charge_fc locked_charge_pct
.endc
.end
