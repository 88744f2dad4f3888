# Logic bench: spread-spectrum span measured over too few periods

The whole logic bench on commit 94a6098 failed two checks of the case that switches every depth on at 3.000 GHz: the span of the ratio at 0.1 % came out 5.6 % under the asked span, and the fitted triangle showed a third harmonic of 0.072. The case fitted the span from the fundamental of the divider ratios that the plant saw over two periods of the profile.

At 0.1 % the span is 0.024 of a ratio, and the modulator's own phase wander is of the same order over one period, so two periods leave it in the fit. Commit 788e0a2 fits over four periods and changes nothing else. The same RTL then gave spans within 1 % of the asked one at every depth and 0 failures in 618 checks (`python3 benches/logic.py`, RTL in Icarus around the plant, 586 CPU s). The RTL was not changed for this, and tests/test_ssc.py gives the profile's words bit for bit against its model.
