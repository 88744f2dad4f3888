* ============================================================================
* area_open.spice   Subcircuit without its .ends
* ============================================================================
.subckt area_open a vss
xr1  a  vss  vss  rppd w=1u l=2u
