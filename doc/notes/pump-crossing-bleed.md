# Charge pump: bleed low at ss and -40 C

## Failure

At the crossing ss_cold (ss, wcs, 1.14 V and 1.425 V, -40 C) the pump bench gave a bleed of 12.79 uA at icp_sel 10 and vctrl 0.6 V, against 13 to 17 uA. The up current was 114.1 uA, so the bleed was 11.2 % of it in place of the eighth (12.5 %) that it is drawn to be. The run was `make crossings` on commit 72642cb (build/crossings/pump-ss_cold), schematic, nominal sample only.

## What was tried

Copies of the crossing's deck were run by hand with ngspice, one change each (build/cross-exp/pump).

| Deck at ss_cold | Up current (uA) | Bleed (uA) | Bleed share at vctrl 0.4 V (%) |
|---|---|---|---|
| as run | 114.10 | 12.79 | 11.20 |
| 27 C | 114.86 | 13.98 | 12.17 |
| vdd 1.2 V and vcc 1.5 V | 115.86 | 13.00 | 11.21 |
| mos_tt | 116.87 | 13.66 | 11.68 |
| res_typ | 114.11 | 12.79 | 11.20 |
| hbt_typ | 114.10 | 12.79 | 11.20 |

## Cause

The bleed's share of the up current falls with the slow MOS corner and with cold, and the resistor and HBT corners leave it in place. The two sign-off corners pair ss with 125 C and ff with -40 C, so neither shows it. Which device of the bleed's mirror moves its ratio was not found.

## Not mended

The bleed enters the detector and pump benches, the model bench and the loop bench, so a change to it needs their reruns at tt, slow and fast. The case stands in signoff/pending.
