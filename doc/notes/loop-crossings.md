# Loop at the crossings: fractional spur not measured at ss_cold

## Failure

The model bench ran at the four crossings as model_crossing of benches/crossings.toml (`make crossings-loop` on commit 2141c7e, build/crossings-loop, schematic). At ss_cold (ss, wcs, 1.14 V and 1.425 V, -40 C) it printed no fractional spur. The spur model stopped at the first word with "lead 1.811e-10 to 1.552e-09 s leaves the measured 2e-10 to 2e-09 s", because the lock's lead swings below the pump sweep's first lead of 0.2 ns. The zero-charge lead there is 0.864 ns at vctrl 0.6 V, against 0.987 ns at tt, so the swing of about 0.69 ns on either side reaches further down. The same run missed pump_zero_lead_low by 36 ps.

## Trial

A copy of commit c26b4b9 in build/trial-leads had the model bench's pump leads extended by 0.0 and 0.1 ns, with the pump sweep at vctrl 0.6 V alone (the bench's path where the crossing is not listed in `--pulse-corners`). It ran with `signoff sim benches/crossings.toml model_crossing --corner ss_cold -j 1` in 416.7 CPU s. The change was not committed, because the pump_slope row reads the same sweep, and the slope of 137 uA over the extra leads lies 20 % above the static 114.1 uA, against the row's 10 %.

The net charge a cycle at vctrl 0.6 V is given below.

| Lead (ns) | 0.0 | 0.1 | 0.2 | 0.4 | 0.6 | 0.8 | 1.0 | 2.0 |
|---|---|---|---|---|---|---|---|---|
| Charge (fC) | -101.0 | -87.4 | -74.7 | -52.4 | -29.3 | -7.3 | 15.3 | 126.1 |

The slope is 137 and 127 uA over the first two steps and 110 to 116 uA above 0.2 ns. With this curve the fractional spur came to -41.24 dBc at word 255 (0.486 MHz), which meets the limit of -40 dBc by 1.2 dB and misses the stretch of -45 dBc. The other crossings give -50.3 to -64.9 dBc and tt -52.4 dBc with the sweep as committed. The phase margin (60.81 deg), jitter (0.750 ps) and reference spur (-75.11 dBc) stayed within 0.1 deg, 5 fs and 0.02 dB of the crossing run.

## Cause

The low zero-charge lead at ss_cold puts part of the lock's swing below 0.2 ns, where the pump curve is steeper. Whether that part alone sets the spur was not tested by a run of its own. The low lead follows the bleed's share, which falls at ss and -40 C (pump-crossing-bleed.md).

## Not mended

The bleed is not changed here. The fractional spur at ss_cold stays unmeasured by the bench as committed.
