cml2cmos bench: duty cycle and delay over the input common mode

* ============================================================================
* cml2cmos.sp   CML to CMOS converter over its input common mode
* ============================================================================
* The input common mode is vcc less cmofs, 0.15 V at nominal. Sweeping cmofs
* from 0.32 to 0.10 V moves the receiver's input as far as the followers' Vbe
* moves between the slow-cold and the fast-hot crossings, so the receiver sees
* both ends at every corner.

.param fck   = 875e6
.param swing = 0.25
.param cmofs = 0.15

* supplies
vcc   vcc   0 {vcc}
vdd   vdd   0 {vdd}

* bias: 50 uA sourced into the nmos diode, and the pmos diode of mmd
ib    vcc   vbn 50u
xmb1  vbn   vbn   0   0   sg13_lv_nmos w=4u l=1u ng=2
xmb2  vbp   vbn   0   0   sg13_lv_nmos w=4u l=1u ng=2
xmb3  vbp   vbp   vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2

* CML drive through the 1.5 kOhm loads of div23_cml, 30 ps edges
vip   sp    0 pulse({vcc-cmofs-swing/2} {vcc-cmofs+swing/2} 0.3n 30p 30p {0.5/fck-30p} {1/fck})
vin   sn    0 pulse({vcc-cmofs+swing/2} {vcc-cmofs-swing/2} 0.3n 30p 30p {0.5/fck-30p} {1/fck})
rip   sp    ip 1.5k
rin   sn    in 1.5k
xwp   ip    0 cparasitic c=10f
xwn   in    0 cparasitic c=10f

* device under test, loaded by the clock input of the third divider cell
xdut  ip in out vbn vbp vcc vdd 0 cml2cmos
xload out vdd 0 o mo h vdd 0 div23_cmos

.control
set num_threads=1
set duty_min = 100
set duty_max = 0
set delay_max = 0
set failed = 0

* figures are kept in variables, because every tran starts a new plot
foreach ofs 0.32 0.26 0.20 0.15 0.10
  alterparam cmofs = $ofs
  reset
  tran 2p 8n
  let half = v(vdd)[0]/2
  let din = v(ip)-v(in)

  * each figure starts at a sentinel, because a failed meas keeps its old value
  let tr = -1
  let tf = -1
  let th = -1
  let tp = -1
  meas tran tr trig din val=0 rise=5 targ v(out) val=$&half rise=5
  meas tran tf trig din val=0 fall=5 targ v(out) val=$&half fall=5
  meas tran th trig v(out) val=$&half rise=5 targ v(out) val=$&half fall=5
  meas tran tp trig v(out) val=$&half rise=5 targ v(out) val=$&half rise=6
  if tr < 0 or tf < 0 or th < 0 or tp < 0
    echo "cml2cmos: a measure failed at cmofs = $ofs"
    set failed = 1
  else
    let duty = 100*th/tp
    let delay = 1e12*tr
    if tf > tr
      let delay = 1e12*tf
    end
    echo "common mode at vcc-$ofs: rise $&tr fall $&tf duty $&duty"
    if duty < $duty_min
      set duty_min = "$&duty"
    end
    if duty > $duty_max
      set duty_max = "$&duty"
    end
    if delay > $delay_max
      set delay_max = "$&delay"
    end
  end
end

if $failed = 0
  echo "duty_min_pct = $duty_min"
  echo "duty_max_pct = $duty_max"
  echo "delay_max_ps = $delay_max"
end
.endc
.end
