# Divider: no output, then no division by 3, at ss with bcs resistors

## Failure

At the crossing ss_rc_fast (ss MOS, bcs resistors and capacitors, wcs HBT, 1.14 V and 1.425 V, 125 C) the divider bench ran to 702 ns, but div stopped after six cycles, at 36.7 ns, and stayed low. The check found 0 of the 98 commanded cycles, so every divider row went unmeasured. The run was `make crossings` on commit 72642cb (build/crossings/divider-ss_rc_fast), schematic with the extracted div23_cml.

## What the waveforms show

Copies of the crossing's deck were cut to 60 ns and probed inside the chain (ngspice by hand, one core). After 42 ns the first cell's output q1, its followers, the second cell, cml2cmos and both CMOS cells still toggle, and so do the modulus lines m2 and m3 and the reset rsp/rsn of the first cell's stretch. Only the stretch output dvp/dvn of the first cell stays still, with 0.117 V peak to peak against 0.64 V when the chain works. div stops when the bias nodes leave their `.ic` preset (tt values) for the crossing's own levels, near the 40 ns that the tail gates take to charge.

| Deck at ss_rc_fast, 42 to 60 ns | div edges | q1 swing (V) | dv swing (V) |
|---|---|---|---|
| as run, reference 50 uA | 0 | 0.405 | 0.117 |
| res_wcs in place of res_bcs | 6 | 0.554 | 0.638 |
| reference 56.54 uA | 6 | 0.491 | 0.581 |

## Cause

The CML swing is the tail current times an rppd load. The bench feeds the chain an ideal 50 uA reference at every corner, so with bcs resistors the swing falls and the first cell's stretch no longer switches. Moving only the resistor corner back to wcs restores it. The bias cell makes ib_div from voltages across rppd resistors, so its current rises where the resistors fall. At this crossing the bias bench gives ib_div = 56.54 uA (tt 50.78 uA; `signoff sim benches/crossings.toml bias --corner ss_rc_fast`, build/cross-exp/bias-ss_rc_fast). With that current and nothing else changed, the chain divides again over the 60 ns run.

So the stop of div comes from the bench's reference, which does not follow the resistor corner as the block's own bias does. It also shows that the stretch stops somewhere between 0.405 and 0.491 V of swing at q1, which leaves it little margin at the low-resistance end.

## The whole deck with the bias cell's current

The whole deck then ran at the crossing with 56.54 uA and nothing else changed (build/cross-exp/ssrc_ib56, 632 CPU s). div ran to the end, and the check compared all 98 cycles, but 44 were one input cycle short. Every odd ratio (p0 high) divided by the even ratio below it, 40 of them among 21, 23, 25 and 27 and one each of 17, 19, 29 and 31, while every even ratio was right. The first cell therefore stopped dividing by 3 in the chain. Its mean duty was 59.86 %, least 42.29 %. The cell's own bench (div23_cell, drawn cell) counted right at this crossing at p = 0 and p = 1, so the chain's conditions differ from that bench's in a way not found. The cause of the lost division by 3 is not found.

## Not mended

A reference that follows rppd changes the CI deck and needs its reruns at tt, slow and fast (about 1000 CPU s each), and the lost division by 3 would remain. The case stands in signoff/pending.
