bias bench: currents, compliance, start-up and vmid preset

* ============================================================================
* bias.sp   Bias currents, compliance, start-up and vmid preset
* ============================================================================
.option method=trap

* ----------------------------------------------------------------------------
* Steady instance, each output into its consumer's input
* ----------------------------------------------------------------------------
vcc      vcc   0 {vcc}
vdd      vdd   0 {vdd}
vena     ena   0 0
xeninv   en    ena vdd 0 sg13g2_inv_1
xdc      vcc 0 en vmid ib_vco ib_buf ib_div ib_cp ib_obuf bias

* consumer inputs, a resistor over an nmos diode as in their cells
vm_vco   ib_vco  d_vco  0
vm_buf   ib_buf  d_buf  0
vm_div   ib_div  d_div  0
vm_cp    ib_cp   d_cp   0
vm_obuf  ib_obuf d_obuf 0
xrd_vco  d_vco    d_vcor   0 rppd w=1u l=8u
xd_vco   d_vcor   d_vcor   0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xrd_buf  d_buf    d_bufr   0 rppd w=1u l=8u
xd_buf   d_bufr   d_bufr   0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xd_div   d_div    d_div    0 0 sg13_lv_nmos w=4u l=1u ng=2
xrd_cp   d_cp     d_cpr    0 rppd w=1u l=40u
xd_cp    d_cpr    d_cpr    0 0 sg13_lv_nmos w=12u l=6u ng=4
xrd_obuf d_obuf   d_obufr  0 rppd w=1u l=23u
xd_obuf  d_obufr  d_obufr  0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xcmid    vmid   0 cparasitic c=200f

* ----------------------------------------------------------------------------
* Compliance instance: every output held at vsw
* ----------------------------------------------------------------------------
vccc     vccc  0 {vcc}
xcomp    vccc 0 en cmid c_vco c_buf c_div c_cp c_obuf bias
vsw      sw     0 0.8
vs_vco   sw c_vco  0
vs_buf   sw c_buf  0
vs_div   sw c_div  0
vs_cp    sw c_cp   0
vs_obuf  sw c_obuf 0

* ----------------------------------------------------------------------------
* Start-up from en: supplies up first, en raised at 0.5 us
* ----------------------------------------------------------------------------
vcc1     vcc1  0 pwl(0 0 20n {vcc})
vdd1     vdd1  0 pwl(0 0 20n {vdd})
venb1    enb1  0 pwl(0 0 20n {vdd} 0.5u {vdd} 0.5001u 0)
xeninv1  en1   enb1 vdd1 0 sg13g2_inv_1
xen      vcc1 0 en1 vmid1 e_vco e_buf e_div e_cp e_obuf bias
vm1_vco  e_vco  f_vco  0
vm1_buf  e_buf  f_buf  0
vm1_div  e_div  f_div  0
vm1_cp   e_cp   f_cp   0
vm1_obuf e_obuf f_obuf 0
xrf_vco  f_vco    f_vcor   0 rppd w=1u l=8u
xf_vco   f_vcor   f_vcor   0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xrf_buf  f_buf    f_bufr   0 rppd w=1u l=8u
xf_buf   f_bufr   f_bufr   0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xf_div   f_div    f_div    0 0 sg13_lv_nmos w=4u l=1u ng=2
xrf_cp   f_cp     f_cpr    0 rppd w=1u l=40u
xf_cp    f_cpr    f_cpr    0 0 sg13_lv_nmos w=12u l=6u ng=4
xrf_obuf f_obuf   f_obufr  0 rppd w=1u l=23u
xf_obuf  f_obufr  f_obufr  0 0 sg13_lv_nmos w=4u l=0.5u ng=2

* vmid preset of the filter capacitance at 4 us, through a switch sized
* like the pump's preset switch
vpre     prea  0 pwl(0 0 20n {vdd} 4u {vdd} 4.0001u 0)
xpreinv1 pre   prea vdd1 0 sg13g2_inv_1
xpreinv2 preb  pre  vdd1 0 sg13g2_inv_1
xtgn     vmid1 pre  cfilt 0    sg13_lv_nmos w=20u l=0.13u ng=4
xtgp     vmid1 preb cfilt vdd1 sg13_lv_pmos w=40u l=0.13u ng=8
xcfilt   cfilt 0 cap_cmim w=314u l=314u                $ 148 pF, the whole loop filter
xcmid1   vmid1 0 cparasitic c=200f

* ----------------------------------------------------------------------------
* Start-up from zero supplies ramped in 1 us, en following vdd
* ----------------------------------------------------------------------------
vcc2     vcc2  0 pwl(0 0 1u {vcc})
vdd2     vdd2  0 pwl(0 0 1u {vdd})
vena2    ena2  0 0
xeninv2  en2   ena2 vdd2 0 sg13g2_inv_1
xramp    vcc2 0 en2 vmid2 r_vco r_buf r_div r_cp r_obuf bias
vm2_vco  r_vco  g_vco  0
vm2_buf  r_buf  g_buf  0
vm2_div  r_div  g_div  0
vm2_cp   r_cp   g_cp   0
vm2_obuf r_obuf g_obuf 0
xrg_vco  g_vco    g_vcor   0 rppd w=1u l=8u
xg_vco   g_vcor   g_vcor   0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xrg_buf  g_buf    g_bufr   0 rppd w=1u l=8u
xg_buf   g_bufr   g_bufr   0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xg_div   g_div    g_div    0 0 sg13_lv_nmos w=4u l=1u ng=2
xrg_cp   g_cp     g_cpr    0 rppd w=1u l=40u
xg_cp    g_cpr    g_cpr    0 0 sg13_lv_nmos w=12u l=6u ng=4
xrg_obuf g_obuf   g_obufr  0 rppd w=1u l=23u
xg_obuf  g_obufr  g_obufr  0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xcmid2   vmid2 0 cparasitic c=200f

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
op
let i_vco  = i(vm_vco)
let i_buf  = i(vm_buf)
let i_div  = i(vm_div)
let i_cp   = i(vm_cp)
let i_obuf = i(vm_obuf)
let vbg_v  = v(xdc.vbg)
let vmid_v = v(vmid)
let bias_current_ma = -i(vcc)*1e3
let ib_vco_ua  = i_vco*1e6
let ib_buf_ua  = i_buf*1e6
let ib_div_ua  = i_div*1e6
let ib_cp_ua   = i_cp*1e6
let ib_obuf_ua = i_obuf*1e6
let vtop = v(vcc) - 0.35

* distance from the nominal values
let s1 = abs(ib_vco_ua/100 - 1)
let s2 = abs(ib_buf_ua/50 - 1)
let s3 = abs(ib_div_ua/50 - 1)
let s4 = abs(ib_cp_ua/20 - 1)
let s5 = abs(ib_obuf_ua/50 - 1)
let sp = s1 + (s2 - s1)*(s2 gt s1)
let sp = sp + (s3 - sp)*(s3 gt sp)
let sp = sp + (s4 - sp)*(s4 gt sp)
let sp = sp + (s5 - sp)*(s5 gt sp)
let ib_spread_pct = 100*sp

echo "vbg_v = $&vbg_v"
echo "vmid_v = $&vmid_v"
echo "ib_vco_ua = $&ib_vco_ua"
echo "ib_buf_ua = $&ib_buf_ua"
echo "ib_div_ua = $&ib_div_ua"
echo "ib_cp_ua = $&ib_cp_ua"
echo "ib_obuf_ua = $&ib_obuf_ua"
echo "ib_spread_pct = $&ib_spread_pct"
echo "bias_current_ma = $&bias_current_ma"

* ----------------------------------------------------------------------------
* Compliance: 0.5 V to vcc - 0.35 V against the diode-load current
* ----------------------------------------------------------------------------
dc vsw 0.5 $&vtop 0.01
let e1 = abs(-i(vs_vco) /op1.i_vco  - 1)
let e2 = abs(-i(vs_buf) /op1.i_buf  - 1)
let e3 = abs(-i(vs_div) /op1.i_div  - 1)
let e4 = abs(-i(vs_cp)  /op1.i_cp   - 1)
let e5 = abs(-i(vs_obuf)/op1.i_obuf - 1)
let ew = e1 + (e2 - e1)*(e2 gt e1)
let ew = ew + (e3 - ew)*(e3 gt ew)
let ew = ew + (e4 - ew)*(e4 gt ew)
let ew = ew + (e5 - ew)*(e5 gt ew)
let ib_error_pct = 100*vecmax(ew)
let sw_first = v(sw)[0]
let sw_last  = v(sw)[length(v(sw)) - 1]
echo "ib_error_pct = $&ib_error_pct"
echo "compliance swept from $&sw_first V to $&sw_last V"

* ----------------------------------------------------------------------------
* Start-up and preset transient
* ----------------------------------------------------------------------------
tran 2n 7u 0 5n uic
let a1 = abs(i(vm1_vco) /op1.i_vco  - 1)
let a2 = abs(i(vm1_buf) /op1.i_buf  - 1)
let a3 = abs(i(vm1_div) /op1.i_div  - 1)
let a4 = abs(i(vm1_cp)  /op1.i_cp   - 1)
let a5 = abs(i(vm1_obuf)/op1.i_obuf - 1)
let ea = a1 + (a2 - a1)*(a2 gt a1)
let ea = ea + (a3 - ea)*(a3 gt ea)
let ea = ea + (a4 - ea)*(a4 gt ea)
let ea = ea + (a5 - ea)*(a5 gt ea)
let r1 = abs(i(vm2_vco) /op1.i_vco  - 1)
let r2 = abs(i(vm2_buf) /op1.i_buf  - 1)
let r3 = abs(i(vm2_div) /op1.i_div  - 1)
let r4 = abs(i(vm2_cp)  /op1.i_cp   - 1)
let r5 = abs(i(vm2_obuf)/op1.i_obuf - 1)
let er = r1 + (r2 - r1)*(r2 gt r1)
let er = er + (r3 - er)*(r3 gt er)
let er = er + (r4 - er)*(r4 gt er)
let er = er + (r5 - er)*(r5 gt er)
meas tran ea_end  max ea from=3.5u to=3.99u
meas tran er_end  max er from=6.5u to=7u
meas tran t_en    when ea=0.02 fall=last from=0.5u to=3.99u
meas tran ea_pre  max ea from=4u to=7u
meas tran t_ramp  when er=0.02 fall=last

* a start-up that never settles must not pass as a short one
if ea_end < 0.02
  let start_us = (t_en - 0.5u)*1e6
  echo "start_us = $&start_us"
else
  echo "error: start-up from en not within 2 % by 3.5 us"
end
if er_end < 0.02
  let start_ramp_us = t_ramp*1e6
  echo "start_ramp_us = $&start_ramp_us"
else
  echo "error: start-up on the supply ramp not within 2 % by 6.5 us"
end

* vmid preset, within 5 mV of the value 2.9 us later
meas tran vpre0   find v(cfilt) at=3.99u
meas tran vfinal  find v(cfilt) at=6.9u
let dv = abs(v(cfilt) - vfinal)
meas tran t_pre   when dv=5m fall=last
let vmid_settle_us = (t_pre - 4u)*1e6
let ib_preset_pct = 100*ea_pre
echo "vmid_settle_us = $&vmid_settle_us"
echo "ib_preset_pct = $&ib_preset_pct"
echo "filter at $&vpre0 V before the preset, $&vfinal V after it"

* ----------------------------------------------------------------------------
* Off state
* ----------------------------------------------------------------------------
alter vena dc=1.2
op
let bias_off_ua = -i(vcc)*1e6
let ib_off_ua = i(vm_vco)*1e6
echo "bias_off_ua = $&bias_off_ua"
echo "ib_vco_off_ua = $&ib_off_ua"
.endc
.end
