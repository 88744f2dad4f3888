obuf bench: duty cycle, edges and current at the oscillator frequency

* ============================================================================
* obuf.sp   Duty cycle, edges and current of the output buffer
* ============================================================================
.option method=trap

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
vcc      vcc   0 {vcc}
vdd      vdd   0 {vdd}
vob      vdd   vdd_ob 0
vena     ena   0 0
xeninv   en    ena vdd 0 sg13g2_inv_1
xbias    vcc 0 en vmid ib_vco ib_buf ib_div ib_cp ib_obuf bias
xl_vco   ib_vco  ib_vco  0 0 sg13_lv_nmos w=4u l=1u ng=2
xl_buf   ib_buf  ib_buf  0 0 sg13_lv_nmos w=4u l=1u ng=2
xl_div   ib_div  ib_div  0 0 sg13_lv_nmos w=4u l=1u ng=2
xl_cp    ib_cp   ib_cp   0 0 sg13_lv_nmos w=4u l=1u
xl_mid   vmid    0 cparasitic c=200f

* ----------------------------------------------------------------------------
* CML clock at the vco_buf levels, through the follower's output resistance
* ----------------------------------------------------------------------------
vsp      sp    0 sin(0.55 0.125 3.04g 0 0 0)
vsn      sn    0 sin(0.55 0.125 3.04g 0 0 180)
xrsp     sp    ip 0 rppd w=2u l=0.3u                     $ about 40 Ohm
xrsn     sn    in 0 rppd w=2u l=0.3u
xwip     ip    0 cparasitic c=20f
xwin     in    0 cparasitic c=20f

* ----------------------------------------------------------------------------
* Device under test, 50 fF load
* ----------------------------------------------------------------------------
venob    enob  0 0
xeninv2  enobuf enob vdd 0 sg13g2_inv_1
xdut     ip in out enobuf ib_obuf vcc vdd_ob 0 obuf
xload    out   0 cap_cmim w=5.8u l=5.8u

.control
set num_threads=1
op
let thr = v(vdd)/2
let lo  = 0.1*v(vdd)
let hi  = 0.9*v(vdd)
set thr = $&thr
set lo  = $&lo
set hi  = $&hi

* ----------------------------------------------------------------------------
* Least and largest swing, at the two ends of the common-mode range
* ----------------------------------------------------------------------------
foreach f 3.04e9 2.9e9
  foreach case 1 2
    if $case = 1
      set cm = 0.55
      set amp = 0.125
    else
      set cm = 0.8
      set amp = 0.25
    end
    alter @vsp[sin] = [ $cm $amp $f 0 0 0 ]
    alter @vsn[sin] = [ $cm $amp $f 0 0 180 ]
    tran 2p 14n 0 2p
    meas tran r1  when v(out)=$thr rise=20
    meas tran f1  when v(out)=$thr fall=20
    meas tran r2  when v(out)=$thr rise=21
    meas tran r3  when v(out)=$thr rise=35
    meas tran f3  when v(out)=$thr fall=35
    meas tran r4  when v(out)=$thr rise=36
    let before_rise = r3 - 60p
    let before_fall = f3 - 60p
    meas tran t10 when v(out)=$lo rise=1 from=$&before_rise
    meas tran t90 when v(out)=$hi rise=1 from=$&r3
    meas tran u90 when v(out)=$hi fall=1 from=$&before_fall
    meas tran u10 when v(out)=$lo fall=1 from=$&f3
    meas tran iavg avg i(vob) from=$&r1 to=$&r4
    let high1 = f1 - r1
    let high1 = high1 + (r2 - r1)*(high1 lt 0)
    let high3 = f3 - r3
    let high3 = high3 + (r4 - r3)*(high3 lt 0)
    let duty = 50*(high1/(r2 - r1) + high3/(r4 - r3))
    let rise_ps = (t90 - t10)*1e12
    let fall_ps = (u10 - u90)*1e12
    let current_ma = iavg*1e3
    echo "input $cm V common mode, $amp V amplitude a side, $f Hz"
    if $f > 3e9
      echo "duty_pct = $&duty"
    else
      echo "duty_2g9_pct = $&duty"
    end
    echo "rise_ps = $&rise_ps"
    echo "fall_ps = $&fall_ps"
    echo "obuf_current_ma = $&current_ma"
    destroy tran1
  end
end

* ----------------------------------------------------------------------------
* Off state
* ----------------------------------------------------------------------------
alter venob dc=1.2
op
let obuf_off_ua = i(vob)*1e6
let out_off_v = v(out)
echo "obuf_off_ua = $&obuf_off_ua"
echo "out_off_v = $&out_off_v"
.endc
.end
