* ============================================================================
* clkgen.spice   Analog top of the clock generator
* ============================================================================
.subckt clkgen vdd vcc vss ref_clk div clk_out p0 p1 p2 p3 b0 b1 b2 b3
+ sel0 sel1 en en_pfd preset vctrl start

* bias
xbias  vcc  vss  en  vmid ib_vco ib_buf ib_div ib_cp ib_obuf bias

* detector, pump and filter
* The detector has an enable of its own, so that the pump and its bleed can
* settle before the first compared edge (a pump enabled with the detector
* came out of its off state over the first ten cycles).
xpfd   ref_clk div up upb dn dnb en_pfd vdd vss pfd
xcp    up upb dn dnb vcp en sel0 sel1 preset vmid ib_cp vdd vss cpump
xlpf   vcp vctrl vss lpf

* oscillator, centre tap on vcc
xvco   tp tn vctrl b0 b1 b2 b3 ib_vco start vcc vdd vss vco
xcoil  tp tn vcc coil
xbuf   tp tn ckp ckn ib_buf vcc vss vco_buf

* divider and output buffer
xmmd   ckp ckn p0 p1 p2 p3 div ib_div vcc vdd vss mmd
xobuf  ckp ckn clk_out en ib_obuf vcc vdd vss obuf

* wire loads between blocks
xw1    div   vss cparasitic c=20f               $ pfd input and the modulator clock
xw2    vctrl vss cparasitic c=20f               $ filter to the varactor bias
xw3    ckp   vss cparasitic c=15f               $ buffer to divider and obuf
xw4    ckn   vss cparasitic c=15f
xw5    vmid  vss cparasitic c=10f               $ bias to the pump preset
xw6    up    vss cparasitic c=5f
xw7    dn    vss cparasitic c=5f
.ends clkgen
