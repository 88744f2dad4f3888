# Charge pump: systematic offset of the servo amplifier

The servo amplifier held the replica 4.3 mV below vctrl at every corner (a DC sweep of out with the amplifier nodes printed). Its nmos output mirrors sat at vbn (0.31 V) while their diodes sat at 0.40 V, and the kit's nmos changes its current by 18 to 25 % between 0.3 and 0.85 V of drain voltage even at L=3u, so the mirrors were off by several percent. With the replica lower than out, the replica pmos had more drain voltage than the output pmos, which cost up to 0.34 % of mismatch at 0.85 V at slow. The nmos mirrors of the amplifier now run at the current density of a pump finger, so their diodes sit at vbn as well, and the pmos mirrors were lengthened to 2 um. The offset fell to 3.0 to 3.9 mV. The rest comes from the nmos mirror that feeds the pmos diode of the pmos pair path, and costs under 0.2 % at every corner, so it was left.
