* ============================================================================
* area_garbled.spice   Netlists the area estimate must refuse
* ============================================================================
.subckt area_no_width a vss
xm1  a  a  vss  vss  sg13_lv_nmos l=0.13u
.ends area_no_width

.subckt area_unknown a vss
xq1  a  a  vss  vss  npn99 Nx=1
.ends area_unknown

.subckt area_bad_number a vss
xc1  a  vss  cap_cmim w=1o0u l=10u
.ends area_bad_number
