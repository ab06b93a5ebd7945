* ==============================================================================
* array_edge.sp -- dummy row and replica column
* ==============================================================================
* The replica cells sit past the far end of the dummy wordline, where a
* wordline is slowest. The dummy row's bitlines are left open, because cells
* tied to vdd there would draw read current every cycle.

.subckt array_edge dwl0 dwl1 dwl2 dwl3 dbl trim1 trim0 pre_b vdd vss

* ------------------------------------------------------------------------------
* Dummy row, two cells a slice and four more toward the far end
* ------------------------------------------------------------------------------

Xdummy0 dummy_bl0 dummy_blb0 dwl0 vdd vss bitcell
Xdummy1 dummy_bl1 dummy_blb1 dwl0 vdd vss bitcell
Xdummy2 dummy_bl2 dummy_blb2 dwl1 vdd vss bitcell
Xdummy3 dummy_bl3 dummy_blb3 dwl1 vdd vss bitcell
Xdummy4 dummy_bl4 dummy_blb4 dwl2 vdd vss bitcell
Xdummy5 dummy_bl5 dummy_blb5 dwl2 vdd vss bitcell
Xdummy6 dummy_bl6 dummy_blb6 dwl3 vdd vss bitcell
Xdummy7 dummy_bl7 dummy_blb7 dwl3 vdd vss bitcell
Xdummy8 dummy_bl8 dummy_blb8 dwl3 vdd vss bitcell
Xdummy9 dummy_bl9 dummy_blb9 dwl2 vdd vss bitcell
Xdummy10 dummy_bl10 dummy_blb10 dwl3 vdd vss bitcell
Xdummy11 dummy_bl11 dummy_blb11 dwl1 vdd vss bitcell

* ------------------------------------------------------------------------------
* Replica column
* ------------------------------------------------------------------------------

* The riser and the folded dummy bitline are drawn in the replica column.
Xreplica dwl3 dbl trim1 trim0 vdd vss replica_column
Xpre dbl dbl pre_b vdd precharge

* route to the detector
Cdbl dbl vss 4.0f

.ends array_edge
