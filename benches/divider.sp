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

* bias current as sourced by the bias cell's pmos drain
vibs  vcci  0 pwl(0 0 1n {vcc})
ib    vcci  ib pwl(0 0 1n 50u)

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
* Program bits at the kit's own timing. p0 and p1 change about 0.3 ns after
* div, and p2 and p3 1.3 to 2.4 ns after (four kit delay cells), the two ends
* of the modulator's output timing, each on the bits it can upset. One kit
* flip-flop for each end toggles on every cycle, and each bit takes the edge of
* its q or qn that goes its way, so that two flip-flops time four bits.
* ----------------------------------------------------------------------------
vrst  rsts  0 pwl(0 0 1.5n 0 1.6n {vdd})
rrst  rsts  rstb 1k
xdl1  dl1   div   vddb 0 sg13g2_dlygate4sd3_1
xdl2  dl2   dl1   vddb 0 sg13g2_dlygate4sd3_1
xdl3  dl3   dl2   vddb 0 sg13g2_dlygate4sd3_1
xdl4  div2  dl3   vddb 0 sg13g2_dlygate4sd3_1
xse   se    sen   div  sen rstb vddb 0 sg13g2_dfrbp_1
xsl   sl    sln   div2 sln rstb vddb 0 sg13g2_dfrbp_1

* loads: on the strobes, what a bit puts on a kit output, and a clock pin each
* in place of the second flip-flop on div and div2
xwse  se    0 cparasitic c=30f
xwsen sen   0 cparasitic c=30f
xwsl  sl    0 cparasitic c=25f
xwsln sln   0 cparasitic c=25f
xlde  lde   div   vddb 0 sg13g2_inv_1
xldl  ldl   div2  vddb 0 sg13g2_inv_1
xwlde lde   0 cparasitic c=5f
xwldl ldl   0 cparasitic c=5f

* Keep the wire loads on the bits. Without them the run stopped at 1.05 ns at
* tt with a time step too small in xdut.x1.xqa2.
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

* Each bit goes from its present value to its next one as its strobe's edge
* goes. The present value, the strobe's direction and the next value change in
* turn, 3.0, 3.15 and 3.3 ns after div, each while the others hold the bit
* still. Keep 50 ps between the 100 ps ramps: where one ends as the next starts,
* their breakpoints can fall a rounding apart and give two samples of one time.
anext3 s3   n3    next
anext2 s2   n2    next
anext1 s1   n1    next
anext0 s0   n0    next
.model next d_buffer(rise_delay=300p fall_delay=300p)
anow3 n3    divd  null null now3 null now
anow2 n2    divd  null null now2 null now
anow1 n1    divd  null null now1 null now
anow0 n0    divd  null null now0 null now
.model now d_dff(clk_delay=3n set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
astr  [se sl] [sed sld] adcstrobe
.model adcstrobe adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1p fall_delay=1p)
adire sed   divd  null null dire null direction
adirl sld   divd  null null dirl null direction
.model direction d_dff(clk_delay=3.15n set_delay=1p reset_delay=1p ic=1 rise_delay=1p fall_delay=1p)
adac  [n3 n2 n1 n0 now3 now2 now1 now0 dire dirl] [u3 u2 u1 u0 v3 v2 v1 v0 de dl] dacunit
.model dacunit dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p input_load=1e-12)
.func rising(d, q, qn)  {(d*q + (1-d)*qn)/vdd}
.func falling(d, q, qn) {(d*qn + (1-d)*q)/vdd}
.func bit(u, v, r, f)   {vdd*(v + u*(1-v)*r - v*(1-u)*(1-f))}
bp0   p0    0 v = bit(v(u0), v(v0), rising(v(de), v(se), v(sen)), falling(v(de), v(se), v(sen)))
bp1   p1    0 v = bit(v(u1), v(v1), rising(v(de), v(se), v(sen)), falling(v(de), v(se), v(sen)))
bp2   p2    0 v = bit(v(u2), v(v2), rising(v(dl), v(sl), v(sln)), falling(v(dl), v(sl), v(sln)))
bp3   p3    0 v = bit(v(u3), v(v3), rising(v(dl), v(sl), v(sln)), falling(v(dl), v(sl), v(sln)))

* bias starts settled to save 40 ns of charging the tail gates
.ic v(ib)=0.525 v(xdut.vck)=0.909 v(xdut.vref)=1.329 v(xdut.vbp)=0.455 v(xdut.pc)=0.757

* A relative tolerance of 3e-3 moves div edges by under 1 ps and saves a third
* of the run time.
.options reltol=3e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* ngspice holds trtol at 1 beside the XSPICE devices. Leave xtrtol unset: at 7
* it saved a sixth of the iterations at tt but moved the mean high time at fast
* by 0.06 points, six times that figure's scatter.

* The last compared cycle closes by 699.3 ns at every corner, and the power
* window ends at 700 ns.
tran 30p 702n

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
