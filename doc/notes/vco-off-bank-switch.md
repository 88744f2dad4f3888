# Oscillator: off bank switches driven on at the negative tank peak

With the plates of an off bank capacitor returned to ground through 20 kOhm, the plates follow most of the tank swing around 0 V. At the fast corner (band 7, vtune 0.6 V, bit 3 off) the plates of the off 288 um switch fell to -0.33 V, so its gate at 0 V had up to 0.33 V of drive against a threshold near 0.3 V, and the tank swung 1.774 V peak to peak (free-running transient of the cell, schematic). The plates of each bit are now fed through the same 20 kOhm from the inverse of the band bit, made by a small inverter on vdd inside the cell, so an off capacitor sits at vdd and an on capacitor at ground. The same run then holds the plates between 0.90 and 1.50 V and the tank swings 1.820 V peak to peak, 2.6 % more, because the off switch no longer conducts. The reverse bias also lowers the off switch's junction capacitance, so band 0 rose from 3.233 to 3.252 GHz at tt while band 15 stayed at 2.725 GHz (vco bench, schematic). The cell gains a vdd port, placed before vss.
