* ==============================================================================
* bitcell.sp  Six-transistor bitcell on logic rules
* ==============================================================================

* ------------------------------------------------------------------------------
* Bitcell: two halves cross-coupled, q on the bl side
* ------------------------------------------------------------------------------
.subckt bitcell bl blb wl vdd vss
xhq  qb q  bl  wl vdd vss bitcell_half
xhqb q  qb blb wl vdd vss bitcell_half
.ends bitcell
