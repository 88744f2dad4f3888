# Bias: ringing of the bandgap loop

## Failure

The first schematic of the bias cell settled to within 2 % only 4 us after en at the typical corner. The currents rang at about 5 MHz for several microseconds, with 45 mV peak to peak on the amplifier output oa. This was seen in the bias bench at the typical corner (schematic, `signoff sim signoff/clkgen.toml bias --corner tt`).

## Cause

The pole at pg, where the gates of every pmos copy meet the pmos diode, sat near 4 MHz because the copies were drawn at L = 2 um. The amplifier had a 5 uA tail and only 0.15 pF at oa, so the loop crossed over above that pole.

## Fix

The copies were redrawn at L = 1 um with half the width, which cuts the gate area at pg four times and still holds each output within 3 % from 0.5 V to vcc - 0.35 V. The amplifier tail was halved to 2.5 uA and oa carries 2 pF. The loop no longer rings at any corner or crossing, and the start from en takes 0.5 to 0.8 us.
