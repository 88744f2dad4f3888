# Oscillator: first tank sized far too light

The first cut oscillated at 12.5 GHz with 1.8 V of differential swing, because the varactor had been drawn at 1.2 square micrometres and there was no fixed capacitance, so the tank held about 0.16 pF in place of the 2.8 pF that 1 nH needs at 3 GHz. With the capacitance restored at 0.8 nH, the amplitude was only 0.26 to 0.44 V at 3.4 mA, since the differential amplitude is close to 2/pi times the tail current times the tank resistance. The coil is now 1 nH with Q 12 and the tail 5 mA, which gives 0.44 to 0.69 V at the typical corner (vco bench, schematic).
