div23_cell bench: one div23_cml cell at 3.5 GHz dividing by 2 and by 3

* ============================================================================
* div23_cell.sp   One CML 2/3 cell, its cycles counted and timed
* ============================================================================
.include cells/vco_buf.spice
.include cells/cmos2cml.spice
.include cells/cml2cmos.spice

.param fin    = 3.5e9
.param ckamp  = 0.14
.param tswap  = 12.5n

* supplies, the cell under test on its own line
vcc   vcc   0 {vcc}
vdd   vdd   0 {vdd}
vccd  vcc   vccd 0

* ----------------------------------------------------------------------------
* Bias as mmd builds it from the 50 uA reference
* ----------------------------------------------------------------------------
ib    vcc   ib   50u
xmb1  ib    ib   0    0    sg13_lv_nmos w=4u l=1u ng=2
xmb2  pc    ib   0    0    sg13_lv_nmos w=4u l=1u ng=2
xmb3  pc    pc   vcc  vcc  sg13_lv_pmos w=8u l=1u ng=4
xmb4  vck   pc   vcc  vcc  sg13_lv_pmos w=8u l=1u ng=4
xmb5  vck   vck  ks   0    sg13_lv_nmos w=2u l=0.13u
xrb1  ks    0    0    rppd w=0.5u l=9.6u
xrb2  vcc   vref 0    rppd w=0.5u l=5.63u
xmb6  vref  ib   0    0    sg13_lv_nmos w=4u l=1u ng=2
xmb7  vbp   ib   0    0    sg13_lv_nmos w=4u l=1u ng=2
xmb8  vbp   vbp  vdd  vdd  sg13_lv_pmos w=4u l=0.5u ng=2
xcb1  ib    0    cap_cmim w=10u l=10u
xcb2  vref  0    cap_cmim w=10u l=10u
xcb3  vck   0    cap_cmim w=10u l=10u
xcb4  vbp   vdd  cap_cmim w=10u l=10u

* ----------------------------------------------------------------------------
* Clock from vco_buf, its tank swinging about vcc. 0.14 V a side gives about
* 0.5 V peak to peak differential at the cell, the lower bound held on the
* vco_buf clock.
* ----------------------------------------------------------------------------
ibuf  vcc   ibb  50u
vtp   tp    vcc  sin(0 {ckamp} {fin} 0 0 0)
vtn   tn    vcc  sin(0 {ckamp} {fin} 0 0 180)
xbuf  tp    tn   ckp  ckn  ibb  vcc  0    vco_buf
xwcp  ckp   0    cparasitic c=15f
xwcn  ckn   0    cparasitic c=15f

* ----------------------------------------------------------------------------
* Program bit and stretch clear through cmos2cml, as mmd drives them. mod_in
* comes through one too, as mmd drives its second cell's, and is held active
* so that the cell swallows a clock in every cycle at p = 1. The clear is held
* active as well, so dp follows mop.
* ----------------------------------------------------------------------------
vp    p     0    pwl(0 0 {tswap} 0 {tswap+100p} {vdd})
xcp   p     pp   pn   ib   vcc  vdd  0    cmos2cml
xcm   vdd   mip  min  ib   vcc  vdd  0    cmos2cml
xcr   vdd   rp   rn   ib   vcc  vdd  0    cmos2cml
xwmp  mip   0    cparasitic c=10f
xwmn  min   0    cparasitic c=10f

* ----------------------------------------------------------------------------
* Cell under test, biased as the first cell of mmd
* ----------------------------------------------------------------------------
xdut  ckp  ckn  mip  min  pp   pn   qp   qn   fp   fn   mop  mon  rp   rn   dp   dn
+     ib   ib   ib   vck  vref vccd 0    div23_cml

* next cell, clocked by the followers, program bit and modulus input at 0
xload fp   fn   vcc  vcc  vcc  vcc  lqp  lqn  lfp  lfn  lmp  lmn  vcc  vcc  ldp  ldn
+     ib   0    0    vck  vref vcc  0    div23_cml
xwfp  fp    0    cparasitic c=15f
xwfn  fn    0    cparasitic c=15f

* stretched output into its receiver
xkd   dp    dn   div  ib   vbp  vcc  vdd  0    cml2cmos
xwdp  dp    0    cparasitic c=10f
xwdn  dn    0    cparasitic c=10f
xwdv  div   0    cparasitic c=20f

.control
set num_threads=1
option numdgt=7
tran 5p 30n

let ck = v(ckp)-v(ckn)
let qd = v(qp)-v(qn)
let md = v(mop)-v(mon)

* clock period and swing at the cell's pins
meas tran tc1 when ck=0 rise=10
meas tran tc2 when ck=0 rise=30
let tck = (tc2-tc1)/20
meas tran ckmax max ck from=2n to=30n
meas tran ckmin min ck from=2n to=30n
let clock_swing = ckmax-ckmin
echo "clock_swing_v = $&clock_swing"

* ----------------------------------------------------------------------------
* Each window compares 16 output cycles of qp and of mop with the ratio, and
* times every qp edge from the clock edge before it. Each figure starts at a
* sentinel, because a failed meas keeps its old value.
* ----------------------------------------------------------------------------
let cycles = 16
let errors = 0
foreach ratio 2 3
  if $ratio = 2
    let tw = 2n
  else
    let tw = 14.5n
  end
  let delay = 0
  let j = 1
  while j le cycles
    let next = j+1

    * qp cycle length
    let ta = -1
    let tb = -1
    meas tran ta when qd=0 rise=$&j td=$&tw
    meas tran tb when qd=0 rise=$&next td=$&tw
    let count = floor((tb-ta)/tck+0.5)
    if (ta lt 0) or (tb le ta) or (count ne $ratio)
      let errors = errors+1
    end

    * modulus output cycle length
    let ma = -1
    let mb = -1
    meas tran ma when md=0 rise=$&j td=$&tw
    meas tran mb when md=0 rise=$&next td=$&tw
    let count = floor((mb-ma)/tck+0.5)
    if (ma lt 0) or (mb le ma) or (count ne $ratio)
      let errors = errors+1
    end

    * clock to qp, rising and falling
    let tf = -1
    meas tran tf when qd=0 fall=$&j td=$&tw
    let edge = 1
    while edge le 2
      if edge = 1
        let tq = ta
      else
        let tq = tf
      end
      let from = tq-tck
      let tc = -1
      meas tran tc when ck=0 rise=1 td=$&from
      if (tq lt 0) or (tc lt 0)
        let errors = errors+1
      else
        if tq-tc gt delay
          let delay = tq-tc
        end
      end
      let edge = edge+1
    end
    let j = j+1
  end
  if $ratio = 2
    let delay_div2 = delay*1e12
  else
    let delay_div3 = delay*1e12
  end
end
let worst = delay_div2
if delay_div3 gt worst
  let worst = delay_div3
end
echo "delay_div2_ps = $&delay_div2"
echo "delay_div3_ps = $&delay_div3"
let checked = 2*cycles
echo "count_errors = $&errors"
echo "cycles_checked = $&checked"
echo "delay_ps = $&worst"

* cell current on vcc, over the divide-by-3 window
meas tran icell avg i(vccd) from=14.5n to=29n
let cell_current = icell*1e3
echo "cell_current_ma = $&cell_current"
.endc
.end
