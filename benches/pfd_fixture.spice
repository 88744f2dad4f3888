* ============================================================================
* pfd_fixture.spice   Detector, pump and filter under clock sources
* ============================================================================
.include cells/pfd.spice
.include cells/cpump.spice
.include cells/lpf.spice

* Positive offset: div lags ref.
.param offset=0

* supplies and bias
vdd   vdd  0    {vdd}
iref  vdd  ib   20u                 $ in place of ib_cp of bias
vmid  vmid 0    0.6

* 125 MHz clocks through kit inverters
vref  refs 0    pulse(0 {vdd} 2n 50p 50p 3.95n 8n)
vdiv  divs 0    pulse(0 {vdd} {2n+offset} 50p 50p 3.95n 8n)
xi1   refn refs vdd 0 sg13g2_inv_1
xi2   ref  refn vdd 0 sg13g2_inv_2
xi3   divn divs vdd 0 sg13g2_inv_1
xi4   div  divn vdd 0 sg13g2_inv_2

* static controls: en high, icp_sel 10, preset low
xi5   en     0    vdd 0 sg13g2_inv_1
xi6   sel0   vdd  vdd 0 sg13g2_inv_1
xi7   sel1   0    vdd 0 sg13g2_inv_1
xi8   preset vdd  vdd 0 sg13g2_inv_1

* detector, pump as its load, filter as the pump's load
xdut  ref div up upb dn dnb en vdd 0 pfd
xcp   up upb dn dnb cp en sel0 sel1 preset vmid ib vdd 0 cpump
vsense cp vcp 0
xlpf  vcp vtune 0 lpf
.ic v(vcp)=0.6 v(xlpf.nz)=0.6 v(vtune)=0.6

* vctrl held at 0.6 V for the offset sweep; rhold is opened for the locked run
vhold hold 0    0.6
rhold vcp  hold 1
