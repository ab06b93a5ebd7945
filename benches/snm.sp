poise-sense bitcell read static noise margin
* ==============================================================================
* snm.sp -- bitcell butterfly curves in the read condition
* ==============================================================================

* supply and read bias
vsupply vdd 0 {vdd}
x1 vdd vdd vdd vdd 0 bitcell

* forcing sources
* Each inner node is held through its own resistor, 1m while it is forced and
* 1T while it is free. Only the resistors change between the sweeps, so both
* curves come from the same six devices and the same mismatch draw.
vforce_q  force_q  0 0
rforce_q  force_q  x1.q  1e-3
vforce_qb force_qb 0 0
rforce_qb force_qb x1.qb 1e12

.csparam vsweep = {vdd}

.control
set wr_singlescale
set wr_vecnames
set numdgt = 9

* force q, qb follows
dc vforce_q 0 $&vsweep 2m
wrdata snm_force_q.txt v(x1.qb)

* force qb, q follows
alter rforce_q  = 1e12
alter rforce_qb = 1e-3
dc vforce_qb 0 $&vsweep 2m
wrdata snm_force_qb.txt v(x1.q)
.endc

.end
