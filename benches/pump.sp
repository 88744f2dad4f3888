pump bench: static up and down currents against vctrl at every icp_sel

* ============================================================================
* pump.sp   Charge pump up/down mismatch and bleed
* ============================================================================
.include cells/cpump.spice
.include cells/lpf.spice

* supplies and bias
vdd   vdd  0    {vdd}
iref  vdd  ib   20u                 $ in place of ib_cp of bias
vmid  vmid 0    0.6

* control pins through kit inverters; sources hold the inverted level
vupn  upn  0    {vdd}
vdnn  dnn  0    {vdd}
venn  enn  0    0
vs0n  s0n  0    {vdd}
vs1n  s1n  0    0
vprn  prn  0    {vdd}
xi1   up     upn  vdd 0 sg13g2_inv_1
xi2   upb    up   vdd 0 sg13g2_inv_1
xi3   dn     dnn  vdd 0 sg13g2_inv_1
xi4   dnb    dn   vdd 0 sg13g2_inv_1
xi5   en     enn  vdd 0 sg13g2_inv_1
xi6   sel0   s0n  vdd 0 sg13g2_inv_1
xi7   sel1   s1n  vdd 0 sg13g2_inv_1
xi8   preset prn  vdd 0 sg13g2_inv_1

* device under test, output forced and its current read in vout
xdut  up upb dn dnb out en sel0 sel1 preset vmid ib vdd 0 cpump
vout  out  0    0.6
xlpf  out  vtune 0 lpf

.control
set num_threads=1
op
let vsup = v(vdd)
set supply = $&vsup

* Each code is swept three times on the same mismatch sample: idle (bleed
* alone), up held on, down held on. The pump currents are the differences.
foreach code 0 1 2 3
  let level0 = $supply*(1 - $code + 2*floor($code/2))
  let level1 = $supply*(1 - floor($code/2))
  alter vs0n dc = $&level0
  alter vs1n dc = $&level1
  alter vupn dc = $supply
  alter vdnn dc = $supply
  dc vout 0.3 0.85 0.01
  set idle = $curplot
  alter vupn dc = 0
  dc vout 0.3 0.85 0.01
  set upon = $curplot
  alter vupn dc = $supply
  alter vdnn dc = 0
  dc vout 0.3 0.85 0.01
  set dnon$code = $curplot
  let iup = 1e6*({$upon}.vout#branch - {$idle}.vout#branch)
  let idn = 1e6*({$idle}.vout#branch - vout#branch)
  let ibleed = -1e6*{$idle}.vout#branch
  let mismatch = 200*abs(iup - idn)/(iup + idn)
end

* nominal code 10
setplot $dnon2
meas dc mismatch_pct max mismatch
meas dc iup_ua find iup at=0.6
meas dc idn_ua find idn at=0.6
meas dc ibleed_ua find ibleed at=0.6

* bleed's share of the up current at both ends of vctrl
meas dc ibleed_low_ua  find ibleed at=0.4
meas dc ibleed_high_ua find ibleed at=0.8
meas dc iup_low_ua     find iup    at=0.4
meas dc iup_high_ua    find iup    at=0.8
let bleed_share_low  = 100*ibleed_low_ua/iup_low_ua
let bleed_share_high = 100*ibleed_high_ua/iup_high_ua
echo "bleed_share_low_pct = $&bleed_share_low"
echo "bleed_share_high_pct = $&bleed_share_high"

* every code
setplot $dnon0
meas dc mismatch_sel0_pct max mismatch
setplot $dnon1
meas dc mismatch_sel1_pct max mismatch
setplot $dnon2
meas dc mismatch_sel2_pct max mismatch
setplot $dnon3
meas dc mismatch_sel3_pct max mismatch
let worst01 = ({$dnon0}.mismatch + {$dnon1}.mismatch + abs({$dnon0}.mismatch - {$dnon1}.mismatch))/2
let worst23 = ({$dnon2}.mismatch + {$dnon3}.mismatch + abs({$dnon2}.mismatch - {$dnon3}.mismatch))/2
let worst = (worst01 + worst23 + abs(worst01 - worst23))/2
meas dc mismatch_all_pct max worst
.endc
.end
