clkgen loop on behavioural blocks around the loop filter

* ============================================================================
* loop_behavioural.sp   Closed loop, behavioural blocks, modulator in Icarus
* ============================================================================

* models, filter cell and word (word_int, word_frac), written by loop_behavioural.py
.include loop_behavioural.inc

* ----------------------------------------------------------------------------
* Loop parameters
* ----------------------------------------------------------------------------
.param vdd      = 1.2
.param vmid     = 0.6
.param fref     = 125e6
.param ratio    = {word_int + word_frac/65521}
.param ftarget  = {fref*ratio}
.param fmid     = {ftarget + 20e6}      $ oscillator at vmid, 20 MHz above the word
.param kvco     = 130e6
.param icp      = 120e-6
.param bleed    = {icp/8}
.param tdiv     = 150e-12               $ clock to div delay of the divider
.param theta0   = -50                   $ first divider edge near 17 ns

* ----------------------------------------------------------------------------
* Reference and modulator reset
* ----------------------------------------------------------------------------
vref   ref   0 pulse(0 {vdd} 5n 50p 50p {0.5/fref-50p} {1/fref})
vrst   rst_n 0 pwl(0 0 0.5n 0 0.55n {vdd})

* ----------------------------------------------------------------------------
* Phase-frequency detector, tristate with 200 ps reset delay
* ----------------------------------------------------------------------------
* Both bridge thresholds are equal: a band between them makes an unknown
* state, and Icarus then counts a second rising edge.
aedge  [ref div rst_n] [dref ddiv drst] edge_in
apull  one pullup
aup    one dref NULL clear dup NULL flop
adn    one ddiv NULL clear ddn NULL flop
aclear [dup ddn] clear reset_and
apump  [dup ddn] [up dn] drive_out

.model edge_in   adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
.model pullup    d_pullup load=1f
.model flop      d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p
.model reset_and d_and rise_delay=200p fall_delay=10p
.model drive_out dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p

* ----------------------------------------------------------------------------
* Charge pump with bleed, and the sense source for its output current
* ----------------------------------------------------------------------------
bup    0     pout  i = icp*v(up)/vdd
bdn    pout  0     i = icp*v(dn)/vdd
bbleed pout  0     i = bleed*tanh(v(pout)/0.05)
vsense pout  vcp   0

* ----------------------------------------------------------------------------
* Loop filter
* ----------------------------------------------------------------------------
xlpf   vcp vtune 0 lpf

* ----------------------------------------------------------------------------
* Oscillator phase in cycles, and the divider
* ----------------------------------------------------------------------------
bfreq  0     theta i = 1e-9*(fmid + kvco*(v(vtune) - vmid))
ctheta theta 0     1e-9

* modulator and divider count, one input and one output vector
acosim [drst ddiv] [dp3 dp2 dp1 dp0 dq19 dq18 dq17 dq16 dq15 dq14 dq13 dq12
+       dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0] cosim
.model cosim d_cosim simulation="ivlng" sim_args=["loop_cosim.vvp"] delay=300p

aword  [dp3 dp2 dp1 dp0 dq19 dq18 dq17 dq16 dq15 dq14 dq13 dq12
+       dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0]
+      [p3 p2 p1 p0 q19 q18 q17 q16 q15 q14 q13 q12
+       q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] word_out
.model word_out  dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p

bcount count 0 v = v(q0) + 2*v(q1) + 4*v(q2) + 8*v(q3) + 16*v(q4) + 32*v(q5)
+  + 64*v(q6) + 128*v(q7) + 256*v(q8) + 512*v(q9) + 1024*v(q10) + 2048*v(q11)
+  + 4096*v(q12) + 8192*v(q13) + 16384*v(q14) + 32768*v(q15) + 65536*v(q16)
+  + 131072*v(q17) + 262144*v(q18) + 524288*v(q19)

* divider output: high from the threshold crossing until the count moves on
bdiv   div   0 v = 0.5*vdd*(1 + tanh((v(theta) - ftarget*tdiv - v(count))/0.02))
cdiv   div   0 5f

.ic v(theta)={theta0} v(vcp)={vmid} v(vtune)={vmid}

.options method=trap reltol=1e-4

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(div) v(vtune) i(vsense) v(p3) v(p2) v(p1) v(p0)
tran 10p 10u 0 100p
let points = length(time)
echo "points = $&points"
wrdata loop_behavioural.txt v(ref) v(div) v(vtune) i(vsense) v(p3) v(p2) v(p1) v(p0)
.endc
.end
