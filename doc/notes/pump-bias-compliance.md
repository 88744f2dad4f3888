# Charge pump: ib node below the bias compliance

The first pump took the 20 uA of ib straight into its nmos diode, which put the ib node at 0.31 V at tt (operating point of the pump bench). The bias cell holds its outputs within 10 % only from 0.5 V upwards. The reference diode is now a long device (W=3u L=6u a finger) behind an rppd of 10 kOhm, which puts ib at 0.65 V at tt, 0.72 V at slow and 0.59 V at fast. The nmos that feeds the pmos reference uses the same long finger, at 3.8 fingers to offset its higher drain voltage, and Icp is 118.8 uA at tt.
