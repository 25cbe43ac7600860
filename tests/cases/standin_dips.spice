* Stand-in regulator with a set output waveform
* VOUT is an ideal source at 1 V with two flat-bottomed dips, each set by its start, end
* and depth, so a bench's droop is the depth of the deeper dip inside its window, whatever
* the load does. The second dip must start after the first one ends, or ngspice rejects the
* source.
.include "standin_nets.spice"
.param s_dip_edge=20n
.param s_first_start=10u s_first_end=11u s_first_depth=0
.param s_second_start=12u s_second_end=13u s_second_depth=0
.subckt ldo vin vout vsense vref vss
vreg vin vreg 0
rq vreg vss 1meg
vwave vout vss pwl(0 1
+ {s_first_start} 1 {s_first_start + s_dip_edge} {1 - s_first_depth}
+ {s_first_end - s_dip_edge} {1 - s_first_depth} {s_first_end} 1
+ {s_second_start} 1 {s_second_start + s_dip_edge} {1 - s_second_depth}
+ {s_second_end - s_dip_edge} {1 - s_second_depth} {s_second_end} 1)
rd1 vsense vfb 1meg
rd2 vfb vss 1meg
rvg vg vss 1g
xtop fb pb bx nrdy vbp vbn vbnc vbpc lk bd vss standin_top
xamp vss standin_amp
xbias vin vss standin_bias
xhold vss standin_hold
xboost vss standin_boost
xdip vss standin_dip
.ends
