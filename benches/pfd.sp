pfd bench: pulse widths and pump charge against phase offset

* ============================================================================
* pfd.sp   Detector pulses and pump charge per reference cycle
* ============================================================================
.include benches/pfd_fixture.spice

.control
set num_threads=1
op
let vhalf = v(vdd)/2
set half = $&vhalf

* One run each offset. Widths are taken on the second cycle, and the charge
* over the 8 ns around its ref edge at 10 ns, bleed included.
set tags    = ( p1000 p100 zero m100 m1000 )
set offsets = ( 1n 100p 0 -100p -1n )
set k = 1
repeat 5
  set tag = $tags[$k]
  alterparam offset = $offsets[$k]
  reset
  tran 10p 16n
  meas tran wup_{$tag} trig v(up) val=$half td=8n rise=1 targ v(up) val=$half td=8n fall=1
  meas tran wdn_{$tag} trig v(dn) val=$half td=8n rise=1 targ v(dn) val=$half td=8n fall=1
  meas tran q_{$tag} integ i(vsense) from=8n to=16n
  let wup_{$tag}_ps = 1e12*wup_{$tag}
  let wdn_{$tag}_ps = 1e12*wdn_{$tag}
  let charge_{$tag}_fc = 1e15*q_{$tag}
  print wup_{$tag}_ps wdn_{$tag}_ps charge_{$tag}_fc
  set plot_{$tag} = $curplot
  let next = $k + 1
  set k = $&next
end

* reset delay and dead zone
let reset_delay_ps = ({$plot_zero}.wup_zero_ps + {$plot_zero}.wdn_zero_ps - abs({$plot_zero}.wup_zero_ps - {$plot_zero}.wdn_zero_ps))/2
let gain_p100_ps = {$plot_p100}.wup_p100_ps - {$plot_p100}.wdn_p100_ps
let gain_m100_ps = {$plot_m100}.wdn_m100_ps - {$plot_m100}.wup_m100_ps
print reset_delay_ps gain_p100_ps gain_m100_ps

* skew of the complementary drives at zero offset
setplot $plot_zero
meas tran skew_up trig v(up) val=$half td=8n rise=1 targ v(upb) val=$half td=8n fall=1
meas tran skew_dn trig v(dn) val=$half td=8n rise=1 targ v(dnb) val=$half td=8n fall=1
let skew_up_ps = 1e12*skew_up
let skew_dn_ps = 1e12*skew_dn
print skew_up_ps skew_dn_ps
.endc
.end
