poise_sram replica read current
* ==============================================================================
* replica_current.sp -- dummy bitline current at each trim code
* ==============================================================================
* Slow ramps stand in for DC sweeps, whose operating point the extracted
* column does not reach at sf_hot. The supply starts from zero, and each code
* gets 165 ns: the dummy bitline falls from vdd to 0.5 V in 100 ns with the
* dummy wordline at vdd, returns, and then the dummy wordline falls to 0 in
* 50 ns with the dummy bitline at vdd. At 12 V/us on 80 fF the displacement
* current is about 1 uA. Cells that do not read push current back into a low
* dummy bitline, so the current changes sign.

vdd    vdd    0 pwl(0 0 1n {vdd})
vline  line   0 pwl(0 0  1n {vdd}  5n {vdd}  105n 0.5  107.5n {vdd}  170n {vdd}  270n 0.5  
+ 272.5n {vdd}  335n {vdd}  435n 0.5  437.5n {vdd}  500n {vdd}  600n 0.5  
+ 602.5n {vdd})
vdwl   dwl    0 pwl(0 0  1n {vdd}  110n {vdd}  160n 0  162.5n {vdd}  275n {vdd}  325n 0  
+ 327.5n {vdd}  440n {vdd}  490n 0  492.5n {vdd}  605n {vdd}  655n 0  
+ 657.5n {vdd})
vtrim1 trim1  0 pwl(0 0  164n 0  164.1n 0  329n 0  329.1n {vdd}  494n {vdd}  494.1n {vdd})
vtrim0 trim0  0 pwl(0 0  164n 0  164.1n {vdd}  329n {vdd}  329.1n 0  494n 0  494.1n {vdd})
vmeter line   dbl 0

Xreplica dwl dbl trim1 trim0 vdd 0 replica_column

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 660n 0 1n
let current = i(vmeter)
wrdata replica_current.data v(line) v(dwl) current
.endc

.end
