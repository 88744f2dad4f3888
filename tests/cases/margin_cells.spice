* ============================================================================
* margin_cells.spice   Empty cells with the ports of the margin bench's blocks
* ============================================================================
.subckt bias vcc vss en vmid ib_vco ib_buf ib_div ib_cp ib_obuf
.ends bias
.subckt cpump up upb dn dnb out en sel0 sel1 preset vmid ib vdd vss
.ends cpump
.subckt lpf vcp vtune vss
.ends lpf
.subckt vco tp tn vtune b0 b1 b2 b3 ib start vcc vdd vss
.ends vco
.subckt coil tp tn ct
.ends coil
.subckt vco_buf tp tn op on ib vcc vss
.ends vco_buf
