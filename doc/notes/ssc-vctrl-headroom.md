# Spread spectrum: vctrl headroom of the found band

## 1. Rule

With SSC on, the loop must follow the word from W0 down to W0 - S while the found band stays inside the pump window of 0.3 to 0.85 V, also after the temperature has moved by a full swing since the search. The band search counts with vctrl preset to vmid (0.6 V), so its fifth count gives the found band's frequency at vmid relative to the searched word. ssc_span.sv turns that residual into the band's offset b from W0 in LSB of the word (b > 0 for a band above W0) and holds the profile only where

| Direction | Condition |
|---|---|
| Down, to W0 - S | b + S <= 10640 LSB (20.30 MHz, 2.60 counts) |
| Up, to W0 | -b <= 9938 LSB (18.96 MHz, 2.43 counts) |

A count is one divider edge over 256 reference cycles at fvco/16 (7.8125 MHz, 4095.06 LSB). With the search at the centre word W0 - S/2 and the residual r measured there, b = r - S/2, so the rule reads r + S/2 <= 2.60 counts and S/2 - r <= 2.43 counts. model/ssc.py holds the same rule as `headroom_holds` (LSB, bit-exact with the RTL) and `headroom_counts` (counts about the centre word).

## 2. Constants

Each headroom is the tuning of the worst band from vmid to the edge of the window, less the drift of a full temperature swing and less one count for the rounding of the fifth count.

| Quantity | Down | Up | Source |
|---|---|---|---|
| Tuning from vmid, worst band at the worst corner | 32.49 MHz (fast, band 15, to 0.3 V) | 31.15 MHz (slow, band 6, to 0.85 V) | committed tables |
| Drift of a full temperature swing | 4.38 MHz | 4.38 MHz | tables at -40 and 125 C |
| Rounding of the count | 7.81 MHz | 7.81 MHz | one count |
| Headroom | 20.30 MHz, 10640 LSB | 18.96 MHz, 9938 LSB | |

The tuning comes from the committed tables model/curves/tt.csv, slow.csv and fast.csv (commit 9c88646, benches/model.py --tables from the oscillator runs at each corner, schematic with estimated wire loads), taken over the bands that the search can keep for a word from 2.90 to 3.04 GHz (within half a local step plus one count at vmid, the rule of the oscillator bench's drift figure). These are bands 5 to 10 at tt, 1 to 6 at slow and 10 to 15 at fast. The least tuning down is 38.18, 40.47 and 32.49 MHz at tt, slow and fast, and up 33.95, 31.15 and 35.51 MHz.

The drift comes from the tuning tables at -40 and 125 C that the model bench wrote at each corner in the whole sign-off run of commit 9e14813 (schematic). The same tables, put through benches/vco.py's drift_figures, give the datasheet's vtune after a full temperature swing to the digits printed (0.766 / 0.431, 0.795 / 0.395 and 0.750 / 0.435 V). That figure also holds the search's residual, so the drift alone is taken as the change of each band's frequency at its own vmid from -40 to 125 C. It is -0.74 to +1.65 MHz at tt, +1.54 to +4.38 MHz at slow and +0.25 to +3.22 MHz at fast over the bands near the output range. The largest, 4.38 MHz (slow, band 1), is used in both directions, since the search may be made at either end of the swing.

## 3. What it refuses

With an exact count and the committed tables, the share of words from 2.90 to 3.04 GHz whose profile is refused after a search at the centre word is given below (model/ssc.py on the tables, no simulation). The refused words lie near band boundaries, where the centre word is up to half a step from the found band. The count's rounding moves a word by up to one count either way.

| Depth | 0.1 % | 0.2 % | 0.3 % | 0.4 % | 0.5 % |
|---|---|---|---|---|---|
| tt | 0 % | 0 % | 3 % | 10 % | 20 % |
| slow | 0 % | 2 % | 9 % | 18 % | 29 % |
| fast | 0 % | 0 % | 0 % | 2 % | 8 % |

## 4. Not done

The rule assumes vmid at 0.6 V, while the bias gives 0.597 to 0.602 V in the run of 9e14813, which moves the tuning by under 0.6 MHz. The tables at the temperature extremes cover only the bands near the output range, so the drift of the others is not known. The loop's own range of vctrl over a profile at every corner after a temperature swing is a model figure that is not built yet (signoff/pending, ssc_model). The logic bench checks the rule's decisions on the tt tables moved by a fixed offset and on straight band sets of 16 and 50 MHz steps, and the range of vctrl over one profile on the 16 MHz set, but nothing at slow or fast.

## Refusals over the model's sweep

The model bench applies this rule (headroom_counts in model/ssc.py) to every word from ratio 23.2 to 24.32 in 2 MHz steps, with each band that the search may keep at the centre word, calibrated at one temperature extreme and running at the other, and counts a word as refused where any of these cases is refused. In the whole CI run of commit d8e8de4 the rule refused 22 to 31 of the 71 words at 0.1 % and 36 to 44 at 0.5 %, over the three corners, the same counts as in the run of f71575e (datasheet section 9 gives them by corner and depth). The model's own rule, which takes each band's volts per count at vmid and the corner's drift, refused 0 to 4 at 0.1 % and 3 to 17 at 0.5 %. Every word that the rule accepts keeps vctrl inside 0.386 to 0.730 V, so the rule takes nothing unsafe, but it costs about half of the output range. The constants are the worst band's at the worst corner, which a band with more tuning range than the worst does not need. Per-band constants from the tuning tables are not built.
