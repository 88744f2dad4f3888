divider bench: every ratio 16 to 31 and every change of ratio 20 to 28 at 3.5 GHz

* ============================================================================
* divider.sp   Multi-modulus divider against a commanded sequence
* ============================================================================
.include cells/mmd.spice

.param fin   = 3.5e9
.param ckcm  = 0.675
.param ckamp = 0.125

* supplies, ramped so that the operating point is the unpowered one
vcc   vcc   0 pwl(0 0 1n {vcc})
vdd   vdd   0 pwl(0 0 1n {vdd})
vbnch vddb  0 pwl(0 0 1n {vdd})

* Reference current, 0.6 V across an rppd resistor copied into ib. The bias
* cell makes ib_div from voltages across rppd, so its current moves with the
* resistor corner and the CML swing holds. This source gives 50.8 uA at tt and
* 45.3 to 56.8 uA over the corners and crossings, within 2.2 % of the bias
* cell's ib_div at each.
vibs  vcci  0 pwl(0 0 1n {vcc})
vrr   rr    0 pwl(0 0 1n 0.6)
xrr   rr    rrm 0 rppd w=0.5u l=23u
vrrm  rrm   0 0
fib   vcci  ib vrrm 1

* clock as from the emitter followers of vco_buf: 0.5 V pp differential
vckp  sp    0 sin({ckcm} {ckamp} {fin} 0 0 0)
vckn  sn    0 sin({ckcm} {ckamp} {fin} 0 0 180)
rckp  sp    ckp 50
rckn  sn    ckn 50

* ----------------------------------------------------------------------------
* Device under test, loaded as in the loop (pfd and modulator clock)
* ----------------------------------------------------------------------------
xdut  ckp ckn p0 p1 p2 p3 div ib vcc vdd 0 mmd
xcdiv div   0 cparasitic c=30f

* ----------------------------------------------------------------------------
* Program bits from kit flip-flops clocked by div. p0 and p1 change about
* 0.3 ns after div, and p2 and p3 1.3 to 2.4 ns after (four kit delay cells),
* the two ends of the modulator's output timing, each on the bits it can upset.
* ----------------------------------------------------------------------------
vrst  rsts  0 pwl(0 0 1.5n 0 1.6n {vdd})
rrst  rsts  rstb 1k
xdl1  dl1   div   vddb 0 sg13g2_dlygate4sd3_1
xdl2  dl2   dl1   vddb 0 sg13g2_dlygate4sd3_1
xdl3  dl3   dl2   vddb 0 sg13g2_dlygate4sd3_1
xdl4  div2  dl3   vddb 0 sg13g2_dlygate4sd3_1
xff0  p0  q0n div  d0 rstb vddb 0 sg13g2_dfrbp_1
xff1  p1  q1n div  d1 rstb vddb 0 sg13g2_dfrbp_1
xff2  p2  q2n div2 d2 rstb vddb 0 sg13g2_dfrbp_1
xff3  p3  q3n div2 d3 rstb vddb 0 sg13g2_dfrbp_1
xw0   p0    0 cparasitic c=20f
xw1   p1    0 cparasitic c=20f
xw2   p2    0 cparasitic c=20f
xw3   p3    0 cparasitic c=20f

* command sequence, one step on each div rising edge, 3 ns after it
adiv  [div] [divd] adcdiv
.model adcdiv adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
azero zero pulldown
.model pulldown d_pulldown(load=1e-12)
aseq  [zero] divd zero [s3 s2 s1 s0] sequence
.model sequence d_state(clk_delay=3n reset_delay=3n reset_state=0
+ state_file="$ROOT/tests/cases/divider_sequence.txt")
adac  [s3 s2 s1 s0] [e3 e2 e1 e0] dacbit
.model dacbit dac_bridge(out_low=0 out_high=1.1 t_rise=100p t_fall=100p input_load=1e-12)
rd0   e0    d0 1k
rd1   e1    d1 1k
rd2   e2    d2 1k
rd3   e3    d3 1k

* Only the tail gate lines start settled (tt values), which saves 40 ns of
* charging their 5 pF. A preset of the clock-switch bias vck turns the switches
* on under tails that conduct while vcc is still 0, and it stopped the start-up
* at some corners and time steps, so vck charges from its own mirror.
.ic v(ib)=0.525 v(xdut.ibt)=0.525

* A relative tolerance of 3e-3 moves div edges by under 1 ps and saves a third
* of the run time.
.options reltol=3e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Ten digits keep the time column rising where a step after a breakpoint falls
* under 10 fs. At seven, three samples of the tt run printed the same time.
option numdgt=10

* ngspice holds trtol at 1 beside the XSPICE devices. Leave xtrtol unset: at 7
* it saved a sixth of the iterations at tt but moved the mean high time at fast
* by 0.06 points, six times that figure's scatter.

* The last compared cycle closes by 731 ns at every corner, and the power
* window ends at 700 ns.
tran 30p 734n

* waveform for divider_check.py
let clock = v(ckp)-v(ckn)
wrdata divider_wave.txt clock v(div) v(p0) v(p1) v(p2) v(p3)

* supply power of the divider alone, after the warm-up
meas tran ivcc avg i(vcc) from=100n to=700n
meas tran ivdd avg i(vdd) from=100n to=700n
let last = length(time)-1
let power = -(ivcc*v(vcc)[last]+ivdd*v(vdd)[last])*1e3
echo "div_power_mw = $&power"
.endc
.end
