* Second-order stand-in regulator for the start-up bench
* VOUT follows s_gain x VIN through a series R and L into the bench's 50 pF, so the
* response to the VIN ramp can be worked out by hand. With s_l = 0 it is a plain RC.
.include "standin_nets.spice"
.subckt ldo vin vout vsense vref vss
e1 nx vss vin vss {s_gain}
r1 nx n1 {s_r}
l1 n1 vout {s_l + 1e-12}
rvreg vreg vss 1g
rvg vg vss 1g
rvfb vfb vss 1g
xtop fb pb bx nrdy vbp vbn vbnc vbpc lk bd vss standin_top
xamp vss standin_amp
xbias vin vss standin_bias
xhold vss standin_hold
xboost vss standin_boost
xdip vss standin_dip
.ends
