* ----------------------------------------------------------------------------
* stagedelay.cir  sources, chains and load of the stage-delay benches
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

* The reference trigger edge. D1 and D2 stand in for the restored outputs of
* the two delay cells, each one fixed delay and one mid-span lobe later.
Vsupply  VDD   0  {vdd}
Vtrig    TRIG  0  pwl(0 0  {trig_start} 0  {trig_start+trig_edge} {vdd})
Vd1      D1    0  pwl(0 0  {d1_at} 0    {d1_at+cell_edge} {vdd})
Vd2      D2    0  pwl(0 0  {d2_at} 0    {d2_at+cell_edge} {vdd})

* ----------------------------------------------------------------------------
* Chains, output stage and load
* ----------------------------------------------------------------------------

xchains  TRIG D1 D2 AB FFE FRE SFE VDD 0  pulsegen_chains
xout     FFE FRE SFE OUT VDD 0            pulsegen_outstage

* input of delay cell 1 on AB, until the cell exists
Cab      AB     0      {ab_load}

Cblock   OUT    LOAD   1n
Rload    LOAD   0      50
Cload    LOAD   0      1p

.tran 1p {trig_start+trig_edge+4n}

.control
set num_threads=1
.endc
